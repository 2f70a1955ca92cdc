Design review
=============

The plan was reviewed before any circuit was drawn, by readers who saw only the requirements
and the plan, and again later from the plan and the specification alone. Each row below is a case
that failed the plan as first written. The last column names the run or printed figure that
shows the fix. A figure that is not yet produced is marked as pending, and the same item stands
in ``signoff/pending``.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 0.5 uA segment dummy passing its cascode into M1 makes M(32) = 517 units, so the trim
       can lower M by only 3.1 LSB and about 6 % of dies cannot be trimmed.
     - serious
     - Every dummy is a unit copy on VGP. The segment cascode's one dummy unit reaches M1, so
       M2 is sized for 504 of 513 input units and M(32) = 512.
     - ``calibrate`` prints ``trim_code`` at every corner without mismatch (32 +- 2 expected).
   * - R2
     - A sign-only SAR truncates by up to one 0.25 LSB step, and with 20 nA of offset at SUM
       the carry reaches -0.55 LSB.
     - serious
     - A 1/8-unit half-step source (16 unit devices in series) is switched onto the out line
       while integrating, so truncation is centred to +-0.125 LSB. Offset at SUM and
       sense-switch charge are budgeted at 10 nA and 5 fC.
     - ``calibrate`` with five fixed seeds at ff_hot (``dnl_carry`` row).
   * - R3
     - Trim segments cut from M2's units give a 31 to 32 step with sigma near 0.25 LSB.
     - serious
     - Trim segments are sized for their own matching, each step 0.25 +- 0.05 LSB at 3 sigma.
     - The ``mirror_trim`` bench (mirror and its OTA) sweeps all 64 trim codes and prints
       ``step_max_lsb`` and ``step_min_lsb``. No row holds these figures, so ``signoff run``
       leaves it out; it runs with ``signoff sim signoff/thedra.toml mirror_trim --corner C``.
   * - R4
     - With the feedback open SUM holds only 0.13 pF, rails in nanoseconds, and the loops take
       longer to recover than the closed phase allows.
     - serious
     - C_int of 4 pF from SUM to VREF, a wide-swing mirror input with D1 = D2 <= 0.6 V, three
       closed cycles a bit and a mirror loop of at least 2 MHz.
     - ``calibrate`` prints ``outl_dref_mv`` and ``d2_d1_mv`` at the start of each integration.
   * - R5
     - With rppd at its slow corner and -40 C, code 0 needs OUT at 0.384 V; an amplifier that
       stops 0.45 V from the rails clips 30 to 44 codes, and a span window does not see it.
     - serious
     - The output stage swings within 0.30 V of each rail at 55 uA. The row ``end_linearity``
       holds codes 0 and 1023 to the line through two codes of their half.
     - ``fullscale`` prints ``end_error_lsb`` at every corner and both temperature ends.
   * - R6
     - Reset released at the end of the supply ramp put the first decision on a VGP still
       settling, and READY rose before OUT had settled at the held code.
     - serious
     - The controller waits 20 cycles before the first trial and raises READY 6 cycles after
       the last decision.
     - ``calibrate`` releases reset at the end of the ramp and prints ``ready_error_lsb``;
       ``startup`` prints ``vgp_settle_us``.
   * - R7
     - A 0.5 % unit needs 24 um2 and 117 pF of gate on VGP, which 1 uA slews in 100 us.
     - moderate
     - Units are sized for 0.74 % (11.2 um2, about 55 pF) and VGP has a gate-line driver.
     - ``startup`` prints ``vgp_settle_us``.
   * - R8
     - The 1 pF of the bench's bias source carries 0.63 uA/V of supply ripple at 100 kHz,
       which moves every unit, so rejection at codes 0 and 1023 falls to a few dB.
     - moderate
     - The IBIAS pin sits on the source of a cascode whose gate is referred to ground, so the
       pin does not follow VDD and its capacitance carries no ripple current.
     - ``psrr`` prints ``psrr_code0_db`` and ``psrr_code1023_db``.
   * - R9
     - A model with a nominal Rf misses the output by 2.6 LSB at code 0 for a 0.5 % gain error.
     - moderate
     - The model takes the transimpedance and the output at code 512 from block runs.
     - ``agreement`` at 16 codes including 0 and 1023: 0.016 LSB at tt in the CI run, where
       the worst code is 0.
   * - R10
     - At 3.6 V the HV gates see more than the 3.3 V rating at 27 C.
     - moderate
     - None. The supply range is the specification's, and the kit's I/O cells run the same
       devices at 3.6 V. The datasheet states both, and also that the switches, level
       shifters, comparator, amplifier and sink use HV devices of 0.45 to 0.5 um, shorter than
       the lengths for which the process specification gives the rating.
     - None; stated in the datasheet, section Gate voltage of the HV devices.
   * - R11
     - Faults that re-run calibration at every corner push CI past its 30 minutes.
     - moderate
     - Faults are aimed at the short benches (``startup``, ``gateline``, ``transfer``) and the
       controller's own benches (``ctrl_reset``, ``ctrl_bench``). The fault that moves the
       model's figures, a unit drawn with the wrong length, is caught by ``transfer_inl`` in one
       run of ``transfer`` at tt, not by the 60 model runs.
     - The CI run's report gives each check's time (README).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - C_int switched in only while the feedback is open keeps the charge of the previous
       decision, which outweighs the half step, and shorting it instead removes 4 pF times the
       amplifier's offset from SUM.
     - serious
     - C_int is connected for the whole calibration, so it settles to SUM's own voltage in each
       closed phase and stays on as the feedback opens. The 4 pF on SUM cost the amplifier
       loop its margin (50.5 degrees with a 1 pF feedback capacitor); Cf is now 3 pF.
     - Row ``pm_amp_cal`` holds the amplifier's margin with C_int on SUM; ``calibrate``.
   * - S2
     - The comparator strobed on the edge that recloses the feedback, so skew in a routed
       controller could let the collapsing OUTA decide the bit.
     - serious
     - The feedback stays open and every control still for one cycle after the strobe, and
       COMP is registered before the switch recloses. Six cycles a bit put READY at cycle 62.
     - ``calibrate`` (``ready`` row) and the controller testbench.
   * - S3
     - The settling row on the schematic can pass while the extracted mirror, trim and OTA
       slow the step past 5 us.
     - serious
     - Every macro bench simulates the sink extracted from its layout, so the locked
       ``settle`` row holds the extracted mirror, trim and OTA at every corner.
     - ``fullscale`` in the CI run: at most 1.85 us (ss_cold, -40 C) with the extracted sink.
   * - S4
     - No row checks that OUT is valid when READY rises.
     - serious
     - Row ``ready_error`` holds ``ready_error_lsb`` within 1 LSB at every corner with five
       samples.
     - ``calibrate``.
   * - S5
     - The VGP gate-line loop had no stability figure, and a driver with 20 degrees could ring
       through every code step.
     - moderate
     - The ``gateline`` bench breaks the VGP line between the bias cell and the array, with the
       full unit load and the bench's IBIAS source, and row ``pm_bias`` holds the margin to 45
       degrees at every corner. The planted fault ``cc_side_slip`` shrinks the loop's
       compensation capacitor and must fail that row.
     - ``gateline`` prints ``pm_bias_deg``.

Findings on the first cut
-------------------------

The first cut at typical was read as a design review: its netlists, benches, measures and
waveforms, with the plan and the specification beside them, and some benches were rerun at
corners that the sign-off does not use. Each row is a case that failed then, or a check that
could not fail. Figures are from the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The sense switch sat inside the transimpedance in series with Rf, so its nonlinearity
       entered the transfer: about 2.3 LSB of end-point INL at ss and 125 C.
     - serious
     - Kelvin sense: the amplifier's input is taken at RX in normal mode and through a small
       switch at SUM while the feedback is open. Rf itself is 20 kOhm.
     - ``outpath`` prints the output path's INL over +-51.2 uA under row ``outpath_inl``
       (0.2 LSB): 0.017, 0.011 and 0.090 LSB at tt, ss_cold and ff_hot.
   * - R13
     - sigma(M) was about 2.3 LSB against 2 LSB, with a 2 uA difference between the M6 and M7
       bias paths reaching D1 and the segment drawn as one m = 512 instance.
     - serious
     - The segment drives the mirror's gate line through its cascode and passes M3 into D1, so
       no bias current reaches D1. The segment is 16 instances of m = 32.
     - Row ``trim_code`` (4 to 59) at every corner and seed, 20 to 38 with five seeds at tt.
       ``mirror_trim`` with 30 seeds at tt gives sigma(M) = 0.95 LSB and M(32) from 509.9 to
       513.4 units.
   * - R14
     - The nominal carry was -0.16 LSB, and every seed landed negative.
     - serious
     - The calibration was centred (operating points at trim code 32 give +0.016 LSB). The
       bench read code 512 before the out line's cascode loop had settled from one unit to 512,
       and now holds the code for 14 us.
     - ``calibrate`` without mismatch: +0.014, -0.040 and -0.113 LSB at tt, ss_cold and ff_hot.
       The figure at ff_hot is the SAR's 0.125 LSB truncation (M(32) is 512.14 units there), so
       the aim of 0.1 LSB is missed by 0.013 LSB at that corner (design notes).
   * - R15
     - ``start_us`` timed the output against its own final value, so a dead output passed.
     - serious
     - Start-up is timed against VREF + (c - 512) LSB, with the run's own LSB, at codes 512
       and 0.
     - The planted fault ``assist_drain_slip`` holds VGP at VDD and fails the ``startup`` row
       at every corner.
   * - R16
     - The amplifier's margin was measured at codes 0 and 1023 only.
     - serious
     - Code 512 in normal mode is added, and ``pm_amp_deg`` is the worst of the states.
     - ``stability`` at three corners.
   * - R17
     - A calibration run at ss_cold took 27 to 40 min, and a CI run 54 min.
     - serious
     - KLU for every simulation, and every static operating point starts from nodesets written
       by ``make nodesets`` from supply ramps.
     - The README lists each bench's time from the CI run's report.
   * - R18
     - The model's agreement at 16 codes by operating points at every corner would take about
       50 min at ss_cold.
     - serious
     - ``transfer`` runs the 16 codes at tt only. The output path's linearity at every corner
       comes from ``outpath``.
     - In the CI run ``transfer`` takes 25 s and ``agreement`` (the same deck and the model's
       block runs) 36 s at tt.
   * - R19
     - Measures that pick a worst were tested in one order only.
     - moderate
     - Tests with unequal values in both orders.
     - ``tests/test_measure.tcl``.
   * - R20
     - ``calibrate`` read code 0 at a fixed time, before a late READY.
     - moderate
     - Figures are read after READY's own edge, and a run fails when READY never rises, rises
       after the codes begin, or falls again.
     - ``tests/test_measure.tcl`` and ``calibrate``.
   * - R21
     - The trim steps were measured only without mismatch at ff_hot.
     - moderate
     - ``mirror_trim`` prints the largest and the most negative step under own rows (0.15 to
       0.35 LSB).
     - Rows ``trim_step_max`` and ``trim_step_min``, three corners and five seeds. With 30
       seeds at tt the steps lie between 0.216 and 0.300 LSB.
   * - R22
     - Settling was timed from the CODE edge, and falling settling was not printed.
     - moderate
     - Settling is timed from the edge that loads the code, and ``settle_fall_us`` is printed.
       The full-scale bench holds RST_N low, where CODE reaches the switches without the
       register, so the CODE edge is that edge. In normal mode the same settling counts from
       the CLK edge that loads CODE, as the datasheet states.
     - ``fullscale``.
   * - R23
     - The start-up transient at tt stopped at 2.89 us, because the level shifters had no
       defined power-up state.
     - serious
     - Every level shifter powers up in a defined state, and ``startup`` ramps VDD first and
       VDDL first.
     - ``startup`` at three corners: 6.12, 7.36 and 5.81 us.
   * - R24
     - ``make sim`` ran six runs at once and printed nothing for minutes.
     - moderate
     - ``make sim`` runs the nominal macro at tt and reports its progress.
     - Run on a clean clone.
   * - R25
     - The unit's sigma with the kit's width term is 0.78 % against the 0.74 % of the INL budget.
     - moderate
     - The unit stays at 11.2 um2. The INL stretch row would carry the difference.
     - ``model`` over 20 seeds at three corners in the CI run: INL from 0.085 to 0.252 LSB,
       so the stretch row of 0.5 LSB is met as well.
   * - R26
     - The XSPICE bridges map an unknown level to a valid one, and the reset test sampled after
       the first clock.
     - moderate
     - The reset test samples before the first clock and counts unknown outputs. The README
       states how the bridges treat unknowns.
     - ``ctrl_reset``.
   * - R27
     - The amplifier's folding nodes sit 0.18 V from the edge of saturation at ss_cold.
     - moderate
     - Checked with the crossing runs. No crossing failed a row of the output path, so no
       margin was added. The folding nodes' own headroom was not printed.
     - ``make crossings`` (``doc/crossings.rst``): ``outpath`` INL at most 0.117 LSB, at fast
       and hot with 3.0 V.
   * - R28
     - Rejection at codes 0 and 1023 was 21 to 26 dB, against the 40 dB budget of R8.
     - moderate
     - The follower's load is a diode on VGP, 140 fF from VDD into the reference sink feeds
       back the current that DREF's ground capacitance and the VBN ripple take, and 0.64 pF from
       VGP to VSS cancels the in-phase residue at 100 kHz (see the design notes). The
       cancellation is tuned near 100 kHz, and the end codes fall below 40 dB above about
       140 kHz, as the datasheet states.
     - Rows ``psrr_code0`` and ``psrr_code1023`` at three corners (CI run; figures in the
       README), and the crossing runs, whose lowest figure is 40.7 dB at ff, 3.0 V and 125 C.

Findings on the signed-off macro
--------------------------------

The schematic macro with the sink drawn, signed off at three corners, was read again as a
design review, with runs at corners that the sign-off does not use. Every figure below comes from
the CI run that the README names unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R29
     - Rejection of VDD at codes 0 and 1023 rested on a cancellation in the bias cell that peaked
       near 80 kHz and fell to 23 to 29 dB from 280 kHz to 1 MHz.
     - serious
     - The gate line sits on a diode to VDD fed by a cascoded sink, set by the reference loop
       through an inverting stage referred to VDD. The out-line switches turn on to VSWL, which
       follows VDD, so their gates take no ripple current from the line, and DREF comes from a
       copy of the reference branch (design notes, Bias).
     - ``psrr`` prints the worst figure from 10 kHz to 300 kHz and the figure at 1 MHz at codes
       0, 512 and 1023. Rows ``psrr_band``, ``psrr_code0_band`` and ``psrr_code1023_band`` at
       three corners, stretch rows at 1 MHz.
   * - R30
     - HV devices shorter than the lengths for which the gate is rated: bit switches, MSB and trim
       switches, amplifier output devices and switches, comparator, level shifters.
     - serious
     - Every sg13_hv device is at least 0.6 um (NMOS) or 0.5 um (PMOS) long. The sink was drawn
       again with its switches at 0.6 um.
     - ``make gates`` (in ``make check``) lists every HV device of the built netlists and of the
       extracted sink below its rated length and fails on any: none. The rows that the switches
       move (settle, ready_error, the margins, startup) at three corners.
   * - R31
     - outamp, feedback, comparator, ota_n and casc_p had no estimated wire loads.
     - moderate
     - Estimated loads on their nets, each with its sizing in a comment.
     - The built netlists; the macro benches at three corners.
   * - R32
     - The pending row on the kit's DRC deck described a fault of the deck that signoff runs.
     - minor
     - The row's reason starts with ``tool:``; ``scripts/layout_rules.tcl`` stays the stand-in.
     - ``signoff/pending``, ``make rules``.
   * - R33
     - The carry after calibration was never simulated away from the calibration's supply and
       temperature.
     - moderate
     - Not built yet: the ``drift`` bench.
     - ``signoff/pending`` (``carry_drift``).
   * - R34
     - The macro cannot be turned off and cannot reuse a stored trim.
     - moderate
     - Not built yet: power-down, trim load and readback.
     - ``signoff/pending`` (``power_down``).
   * - R35
     - Only the sink is drawn.
     - serious
     - Not built yet: the array, the output path and the comparator drawn next.
     - ``signoff/pending`` (``drawn_leaves``).
   * - R36
     - The amplifier had 94 to 98 degrees of phase margin but 6.5 to 8.1 dB of gain margin, and
       rang at 30 MHz in the start-up at fast devices, 3.6 V and -40 C. The ring is a large-signal
       state of the class AB stage, where MOP sources milliamps and the loop through the class AB
       pair then has gain above one.
     - serious
     - An RC damper from GP to VDD (about 360 fF and 16 kOhm), with Cf at 4.8 pF for the margin
       with C_int (design notes, Output path).
     - ``stability`` prints the gain margin of every loop in every state; own rows ``gm_amp``
       at three corners and ``startup_ff_cold``, ``pm_amp_ff_cold`` and ``gm_amp_ff_cold`` at
       fast devices, 3.6 V and -40 C.
   * - R37
     - A case that took the IBIAS pin to follow VDD.
     - wrong for this design
     - None: the pin sits on the source of a cascode whose gate is referred to VSS (R8).
     - ``psrr`` with the bench's 1 GOhm and 1 pF source.
   * - R38
     - In power-down the bench's IBIAS current would come from VDD.
     - serious
     - Not built yet: the pin is released in power-down.
     - ``signoff/pending`` (``power_down``).
   * - R39
     - A stored or kept trim misses the carry row once the temperature moves.
     - serious
     - Not built yet: a wake-up calibrates again by default, and ``drift`` states the figure.
     - ``signoff/pending`` (``carry_drift``).
   * - R40
     - A wake-up could raise READY on a trim that was neither searched nor loaded.
     - serious
     - Not built yet: every start runs the search or loads TRIM_IN.
     - ``signoff/pending`` (``power_down``).
   * - R41
     - Merged parallel devices at extraction would lose the segment's separate mismatch draws or
       cost CPU time.
     - serious
     - Not built yet: the array's layout joins middle nodes within each schematic instance only.
     - ``signoff/pending`` (``drawn_leaves``).
   * - R42
     - The datasheet gave the LSB range from rppd alone and invited a VREF divided from VDD.
     - moderate
     - The datasheet says that mismatch moves the LSB and offset uncorrected, and that VREF must be
       ripple-free.
     - None: text only.
