.. Written by scripts/crossings.tcl (make crossings). Edit the script, not this file.

Crossing runs
=============

The three locked corners put slow devices with the low supply and cold, and fast devices
with the high supply and hot. The specification allows any VDD from 3.0 to 3.6 V, VDDL from
1.08 to 1.32 V and any temperature from -40 to 125 C, so the shortest bench of each block
is also run at the crossings below. These runs are not part of CI. Every figure is judged
against the rows of the specification and of the project that hold it, at the corners
below as well as at typical. Rows with mismatch samples are judged on nominal devices here.

Corners
-------

Passives are rppd and cmim. The macro contains no HBT, so the HBT corner follows the devices.

.. list-table::
   :header-rows: 1
   :widths: 18 8 6 6 8 8 40

   * - corner
     - process
     - VDD (V)
     - VDDL (V)
     - temperature (C)
     - passives
     - use
   * - ``tt``
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
     - locked typical corner, for reference
   * - ``ss_cold_vddl_high``
     - ss
     - 3.0
     - 1.32
     - -40
     - wcs
     - the locked slow and cold corner with the logic supply at its top
   * - ``ss_hot``
     - ss
     - 3.0
     - 1.08
     - 125
     - wcs
     - slow devices hot at the low supply, least headroom
   * - ``ff_hot_low``
     - ff
     - 3.0
     - 1.08
     - 125
     - bcs
     - fast and hot at the low supplies
   * - ``sf_cold``
     - sf
     - 3.0
     - 1.08
     - -40
     - typical
     - slow NMOS and fast PMOS, cold
   * - ``sf_hot``
     - sf
     - 3.0
     - 1.08
     - 125
     - typical
     - slow NMOS and fast PMOS, hot
   * - ``fs_cold``
     - fs
     - 3.0
     - 1.08
     - -40
     - typical
     - fast NMOS and slow PMOS, cold
   * - ``fs_hot``
     - fs
     - 3.0
     - 1.08
     - 125
     - typical
     - fast NMOS and slow PMOS, hot
   * - ``ff_hot_wcs``
     - ff
     - 3.6
     - 1.32
     - 125
     - wcs
     - fast and hot devices with slow passives
   * - ``ss_cold_bcs``
     - ss
     - 3.0
     - 1.08
     - -40
     - bcs
     - slow and cold devices with fast passives

To run them again (about four minutes, three runs at a time), enter the following command
from the root of the repository. It writes this page and stops with an error when a run
gives no figures.

    make crossings

Each run is ``signoff sim build/crossings/crossings.toml BENCH --corner NAME --samples 0``,
where the configuration includes ``signoff/thedra.toml`` and adds the corners above.

Bench ``mirror_trim``
---------------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 8 8 8 8 14

   * - figure
     - limit
     - tt
     - ss_cold_vddl_high
     - ss_hot
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_wcs
     - ss_cold_bcs
     - verdict
   * - ``d1_v``
     - \-
     - 0.44374
     - 0.40293
     - 0.53484
     - 0.51096
     - 0.39973
     - 0.52996
     - 0.38994
     - 0.51627
     - 0.51928
     - 0.40293
     - no row
   * - ``in_v``
     - \-
     - 0.92205
     - 1.0007
     - 0.9376
     - 0.82772
     - 0.974
     - 0.91079
     - 0.91926
     - 0.85564
     - 0.82812
     - 1.0007
     - no row
   * - ``d2_minus_d1_mv``
     - \-
     - 0.22316
     - 0.11263
     - 0.14144
     - 0.20642
     - 0.13288
     - 0.16792
     - 0.14028
     - 0.17847
     - 0.44222
     - 0.11263
     - no row
   * - ``casg_v``
     - \-
     - 1.3957
     - 1.4211
     - 1.5291
     - 1.3888
     - 1.3904
     - 1.4959
     - 1.3238
     - 1.4233
     - 1.3966
     - 1.4211
     - no row
   * - ``vgp_v``
     - \-
     - 2.3069
     - 1.9255
     - 2.0042
     - 2.1181
     - 2.0119
     - 2.0899
     - 1.9544
     - 2.0329
     - 2.7176
     - 1.9255
     - no row
   * - ``segd_v``
     - \-
     - 2.6579
     - 2.4486
     - 2.2254
     - 2.2358
     - 2.4544
     - 2.2352
     - 2.4487
     - 2.2268
     - 2.8243
     - 2.4486
     - no row
   * - ``ugb``
     - \-
     - 3.1179e+06
     - 3.3958e+06
     - 2.2534e+06
     - 2.7128e+06
     - 3.7356e+06
     - 2.4804e+06
     - 3.695e+06
     - 2.4541e+06
     - 2.3718e+06
     - 3.9209e+06
     - no row
   * - ``pm_mirror_deg``
     - \-
     - 70.837
     - 71.236
     - 72.906
     - 70.444
     - 69.898
     - 71.652
     - 70.125
     - 71.847
     - 72.503
     - 68.957
     - no row
   * - ``ugb_mhz``
     - \-
     - 3.1178
     - 3.3958
     - 2.2534
     - 2.7128
     - 3.7356
     - 2.4804
     - 3.695
     - 2.4541
     - 2.3718
     - 3.9209
     - no row
   * - ``m_units_0``
     - \-
     - 504.04
     - 504.02
     - 504.07
     - 504.07
     - 504.02
     - 504.07
     - 504.01
     - 504.07
     - 504.07
     - 504.02
     - no row
   * - ``m_units_32``
     - \-
     - 512.02
     - 511.96
     - 512.18
     - 512.14
     - 511.95
     - 512.17
     - 511.91
     - 512.15
     - 512.14
     - 511.96
     - no row
   * - ``m_units_63``
     - \-
     - 519.75
     - 519.66
     - 520.05
     - 519.97
     - 519.63
     - 520.03
     - 519.56
     - 519.99
     - 519.97
     - 519.66
     - no row
   * - ``step_max_lsb`` (``trim_step_max``)
     - at most 0.35 LSB
     - 0.2502
     - 0.2493
     - 0.2544
     - 0.2532
     - 0.2489
     - 0.2541
     - 0.2479
     - 0.2535
     - 0.2531
     - 0.2493
     - met
   * - ``step_min_lsb`` (``trim_step_min``)
     - at least 0.15 LSB
     - 0.247
     - 0.2455
     - 0.2517
     - 0.2504
     - 0.245
     - 0.2513
     - 0.244
     - 0.2507
     - 0.2504
     - 0.2455
     - met

Bench ``outpath``
-----------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 8 8 8 8 14

   * - figure
     - limit
     - tt
     - ss_cold_vddl_high
     - ss_hot
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_wcs
     - ss_cold_bcs
     - verdict
   * - ``inl_lsb`` (``outpath_inl``)
     - at most 0.2 LSB
     - 0.016912
     - 0.011267
     - 0.037351
     - 0.11674
     - 0.011581
     - 0.073011
     - 0.012902
     - 0.050189
     - 0.077118
     - 0.012493
     - met
   * - ``inl_signed_lsb``
     - \-
     - -0.016912
     - -0.011267
     - -0.037351
     - -0.11674
     - -0.011581
     - -0.073011
     - -0.012902
     - -0.050189
     - -0.077118
     - -0.012493
     - no row
   * - ``transimpedance_kohm``
     - \-
     - 20.005
     - 21.793
     - 22.438
     - 18.364
     - 19.819
     - 20.401
     - 19.818
     - 20.402
     - 22.434
     - 17.844
     - no row
   * - ``lsb_mv``
     - \-
     - 2.0004
     - 2.1793
     - 2.2438
     - 1.8364
     - 1.9818
     - 2.0401
     - 1.9818
     - 2.0402
     - 2.2434
     - 1.7844
     - no row
   * - ``out_zero_mv``
     - \-
     - 0.12652
     - 0.080976
     - 0.27609
     - 0.46386
     - 0.082201
     - 0.36149
     - 0.08576
     - 0.33205
     - 0.45935
     - 0.080976
     - no row

Bench ``gateline``
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 8 8 8 8 14

   * - figure
     - limit
     - tt
     - ss_cold_vddl_high
     - ss_hot
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_wcs
     - ss_cold_bcs
     - verdict
   * - ``pm_bias_deg`` (``pm_bias``)
     - at least 45 deg
     - 68.259
     - 70.218
     - 70.518
     - 65.959
     - 67.775
     - 68.135
     - 68.347
     - 68.69
     - 69.483
     - 66.769
     - met
   * - ``pm_vgp_zero_deg``
     - \-
     - 68.259
     - 70.218
     - 70.518
     - 65.959
     - 67.775
     - 68.135
     - 68.347
     - 68.69
     - 69.483
     - 66.769
     - no row
   * - ``ugf_vgp_zero_khz``
     - \-
     - 175.37
     - 183.59
     - 128.95
     - 159.78
     - 205.97
     - 144.41
     - 202.11
     - 141.84
     - 134.09
     - 219.38
     - no row

Bench ``switch_charge``
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 8 8 8 8 14

   * - figure
     - limit
     - tt
     - ss_cold_vddl_high
     - ss_hot
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_wcs
     - ss_cold_bcs
     - verdict
   * - ``leak``
     - \-
     - 5.2054e-15
     - -3.5248e-15
     - 8.7014e-11
     - 1.0133e-10
     - 3.4556e-15
     - 9.6873e-11
     - 1.4698e-15
     - 9.0137e-11
     - 1.1788e-10
     - -4.1742e-15
     - no row
   * - ``q_open``
     - \-
     - 2.6261e-15
     - 1.366e-15
     - 1.7541e-15
     - 2.6984e-15
     - 2.3365e-15
     - 2.78e-15
     - 1.999e-15
     - 1.9825e-15
     - 4.4071e-15
     - 1.5324e-15
     - no row
   * - ``q_close``
     - \-
     - 1.6539e-15
     - 1.9954e-15
     - 1.391e-15
     - 8.3258e-16
     - 5.195e-16
     - 3.7274e-16
     - 2.9103e-15
     - 1.8069e-15
     - 1.7171e-17
     - 2.3672e-15
     - no row
   * - ``q_open_fc``
     - \-
     - 2.6261
     - 1.366
     - 1.6671
     - 2.5971
     - 2.3365
     - 2.6831
     - 1.999
     - 1.8923
     - 4.2892
     - 1.5324
     - no row
   * - ``q_close_fc``
     - \-
     - 1.6539
     - 1.9954
     - 1.304
     - 0.73125
     - 0.5195
     - 0.27587
     - 2.9103
     - 1.7168
     - -0.10071
     - 2.3672
     - no row
   * - ``q_worst_fc``
     - \-
     - 2.6261
     - 1.9954
     - 1.6671
     - 2.5971
     - 2.3365
     - 2.6831
     - 2.9103
     - 1.8923
     - 4.2892
     - 2.3672
     - no row

Bench ``lshift``
----------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 8 8 8 8 14

   * - figure
     - limit
     - tt
     - ss_cold_vddl_high
     - ss_hot
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_wcs
     - ss_cold_bcs
     - verdict
   * - ``powerup_out_v``
     - \-
     - 7.0062e-10
     - 1.9429e-12
     - 8.0067e-08
     - 4.7825e-07
     - 1.6631e-10
     - 3.1115e-07
     - 2.6962e-12
     - 1.0925e-07
     - 4.9178e-07
     - 1.9423e-12
     - no row
   * - ``powerup_outb_v``
     - \-
     - 3.3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3.6
     - 3
     - no row
   * - ``idd_vddl_low``
     - \-
     - -1.8769e-12
     - -6.2265e-15
     - -1.2868e-10
     - -1.394e-09
     - -2.9055e-13
     - -4.0501e-10
     - -8.7778e-15
     - -5.4507e-10
     - -1.7243e-09
     - -1.7511e-14
     - no row
   * - ``idle_vddl_low_na``
     - \-
     - 0.0018769
     - 6.2265e-06
     - 0.12868
     - 1.394
     - 0.00029055
     - 0.40501
     - 8.7778e-06
     - 0.54507
     - 1.7243
     - 1.7511e-05
     - no row
   * - ``vdd_first_out_v``
     - \-
     - 3.3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3.6
     - 3
     - no row
   * - ``vdd_first_back_v``
     - \-
     - 1.2
     - 1.32
     - 1.08
     - 1.08
     - 1.08
     - 1.08
     - 1.08
     - 1.08
     - 1.32
     - 1.08
     - no row
   * - ``vddl_first_out_v``
     - \-
     - 3.3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3.6
     - 3
     - no row
   * - ``vddl_first_outb_v``
     - \-
     - 7.0057e-10
     - 1.8867e-12
     - 8.0063e-08
     - 4.7824e-07
     - 1.663e-10
     - 3.1112e-07
     - 2.7612e-12
     - 1.0924e-07
     - 4.9177e-07
     - 1.7816e-12
     - no row
   * - ``up_fall``
     - \-
     - 2.9655e-09
     - 2.9562e-09
     - 5.4783e-09
     - 3.5943e-09
     - 3.0723e-09
     - 4.4941e-09
     - 2.9508e-09
     - 4.3272e-09
     - 3.0441e-09
     - 3.5202e-09
     - no row
   * - ``up_rise``
     - \-
     - 1.3427e-09
     - 1.2142e-09
     - 2.2234e-09
     - 1.4406e-09
     - 1.6143e-09
     - 1.9223e-09
     - 1.3579e-09
     - 1.6258e-09
     - 1.1596e-09
     - 1.7618e-09
     - no row
   * - ``upb_rise``
     - \-
     - 1.0233e-09
     - 9.2177e-10
     - 2.01e-09
     - 1.0909e-09
     - 1.2879e-09
     - 1.5336e-09
     - 1.2025e-09
     - 1.421e-09
     - 8.0498e-10
     - 1.609e-09
     - no row
   * - ``upb_fall``
     - \-
     - 3.2313e-09
     - 3.1936e-09
     - 5.6214e-09
     - 3.8803e-09
     - 3.3524e-09
     - 4.818e-09
     - 3.0597e-09
     - 4.4681e-09
     - 3.3371e-09
     - 3.623e-09
     - no row
   * - ``down_fall``
     - \-
     - 7.065e-10
     - 6.6783e-10
     - 1.159e-09
     - 7.8853e-10
     - 7.7741e-10
     - 9.0895e-10
     - 9.1259e-10
     - 9.933e-10
     - 6.3289e-10
     - 1.0553e-09
     - no row
   * - ``down_rise``
     - \-
     - 6.7403e-11
     - 8.8041e-11
     - 1.1514e-10
     - 6.6655e-11
     - 7.1761e-11
     - 8.1571e-11
     - 8.253e-11
     - 9.3983e-11
     - 4.6718e-11
     - 9.5544e-11
     - no row
   * - ``idd_low``
     - \-
     - -1.8797e-12
     - -8.9557e-15
     - -1.2868e-10
     - -1.394e-09
     - -3.0024e-13
     - -4.05e-10
     - -2.0214e-16
     - -5.4507e-10
     - -1.7243e-09
     - -2.0035e-14
     - no row
   * - ``iddl_low``
     - \-
     - -8.5017e-11
     - -8.8844e-12
     - -4.7042e-10
     - -1.5851e-08
     - -1.9429e-11
     - -5.8387e-09
     - -1.2854e-11
     - -2.3699e-09
     - -1.8733e-08
     - -3.4083e-12
     - no row
   * - ``idd_high``
     - \-
     - -1.8904e-12
     - 8.3352e-16
     - -1.2867e-10
     - -1.3942e-09
     - -3.024e-13
     - -4.0503e-10
     - -1.2519e-15
     - -5.4507e-10
     - -1.7246e-09
     - -2.5647e-14
     - no row
   * - ``iddl_high``
     - \-
     - -7.2146e-11
     - -4.8785e-12
     - -4.6903e-10
     - -1.574e-08
     - -1.6799e-11
     - -5.8312e-09
     - -5.117e-12
     - -2.3179e-09
     - -1.8513e-08
     - -2.3282e-12
     - no row
   * - ``delay_up_ns``
     - \-
     - 3.2313
     - 3.1936
     - 5.6214
     - 3.8803
     - 3.3524
     - 4.818
     - 3.0597
     - 4.4681
     - 3.3371
     - 3.623
     - no row
   * - ``delay_down_ns``
     - \-
     - 0.7065
     - 0.66783
     - 1.159
     - 0.78853
     - 0.77741
     - 0.90895
     - 0.91259
     - 0.9933
     - 0.63289
     - 1.0553
     - no row
   * - ``idle_na``
     - \-
     - 0.086897
     - 0.0088934
     - 0.5991
     - 17.245
     - 0.019729
     - 6.2437
     - 0.012855
     - 2.915
     - 20.457
     - 0.0034283
     - no row

Bench ``psrr``
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 8 8 8 8 8 8 8 8 14

   * - figure
     - limit
     - tt
     - ss_cold_vddl_high
     - ss_hot
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_wcs
     - ss_cold_bcs
     - verdict
   * - ``psrr_db`` (``psrr``)
     - at least 40 dB
     - 63.899
     - 63.303
     - 64.667
     - 64.034
     - 63.629
     - 64.39
     - 63.178
     - 63.865
     - 64.403
     - 64.016
     - met
   * - ``psrr_code0_db`` (``psrr_code0``)
     - at least 40 dB
     - 47.543
     - 52.216
     - 42.734
     - 40.657
     - 46.75
     - 43.181
     - 47.185
     - 43.423
     - 46.405
     - 40.803
     - met
   * - ``psrr_code1023_db`` (``psrr_code1023``)
     - at least 40 dB
     - 49.911
     - 54.478
     - 43.638
     - 41.652
     - 48.943
     - 44.668
     - 49.643
     - 45.048
     - 46.47
     - 41.691
     - met

Missed rows and failed runs
---------------------------

Every run gave its figures, and every row is met at every corner above.
