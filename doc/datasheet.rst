THEDRA datasheet
================

THEDRA is a 10-bit voltage-output DAC hard macro on IHP SG13G2, made to set regulator and charger
thresholds inside a power-management chip. A binary-weighted array of 100 nA PMOS unit sources
drives a transimpedance output amplifier, and the MSB of the code steers an NMOS sink mirror onto
the summing node. Active cascodes hold every current line at the drain voltage of the reference.
The mirror is trimmed by a 6-bit successive approximation when you release reset, so the major
carry (code 511 to 512) stays within 0.5 LSB at every corner.

The analog part runs on VDD (3.0 to 3.6 V, sg13_hv devices) and the calibration controller on
VDDL (1.08 to 1.32 V, sg13_lv standard cells). The output swings about VREF, which you supply at
half of VDD, and drives 10 pF.

Block diagram
-------------

::

        VDD ──┬───────────────┬──────────────────┬──────────────────────┐
          IBIAS (1 uA)    array: 9 binary bits, dummy unit        segment: 512 units
              │            │ bit switches, 1/8-unit half step          │
            bias ── VGP ───┤                                           │
              │        OUTL│          DMPL│                        SEGD│
              │     ota_n─casc_p    ota_n─casc_p── VSS          ota_n─casc_p
              │        │ (DREF)           (DREF)                       │ (DREF)
              │        ▼                                               ▼ IN
  VREF ──┬───────► SUM ◄──── MSB steering ◄── sink: M2 + trim[5:0] ◄─ M3 ◄─ M1
         │    │     │  ▲  └─ C_int to VREF while calibrating   its PMOS-input OTA holds D2 = D1
         │    │     │  └─ sense switch ─ RX ─ Rf ‖ Cf ─┐
         │    │     │                   │ (Kelvin)     │
         │    │     ▼                   ▼              │
         │    └► outamp: INN at RX, at SUM while open ─ OUTA ─ force switch ─┴─ OUT (10 pF)
         │                   │
         └─────────► comparator ◄ OUTA, CMPCLK ─► COMP
  CLK RST_N CODE[9:0] ─► controller (SystemVerilog) ─► lshift_up x20 ─► switches, trim, FS, CI, CMPCLK
                                  ▲                   READY
                                  └──── lshift_down ◄ COMP

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD, VSS
     - supply
     - VDD
     - Analog supply, 3.0 to 3.6 V.
   * - VDDL
     - supply
     - VDDL
     - Logic supply, 1.08 to 1.32 V, referred to VSS.
   * - IBIAS
     - in
     - VDD
     - Bias input. Your bias circuit must draw 1 uA out of this pin to VSS.
   * - VREF
     - in
     - VDD
     - Output reference at VDD/2. It drives gates only, and the 4 pF integration capacitor
       C_int while the macro calibrates, so it carries no DC current. OUT follows VREF one for
       one, so VREF must be free of the VDD ripple. A VREF divided down from VDD passes half of
       the ripple to OUT, and the rejection figures hold only for a clean VREF.
   * - OUT
     - out
     - VDD
     - DAC output, for a load of 10 pF.
   * - CLK
     - in
     - VDDL
     - 1 MHz clock. It must run during calibration and in normal mode, where it loads CODE.
   * - RST_N
     - in
     - VDDL
     - Active-low reset. While it is low the macro runs untrimmed. A rising edge starts a
       calibration.
   * - CODE[9:0]
     - in
     - VDDL
     - Offset-binary code, registered on the rising edge of CLK once READY is high.
   * - READY
     - out
     - VDDL
     - Asserted when calibration is done. OUT is valid from then on.

Operating conditions
--------------------

The macro is verified at the three corners below, with the sources and load that its
testbenches apply. The testbenches feed every input through the source impedance given here.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Condition
     - ss_cold
     - tt
     - ff_hot
     - Unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Devices
     - ss
     - tt
     - ff
     -
   * - Resistors and capacitors
     - wcs
     - typical
     - bcs
     -

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Input or load
     - Value
     - Testbench source
   * - IBIAS
     - 1 uA drawn out of the pin
     - 1 GOhm in parallel with 1 pF
   * - VREF
     - VDD/2
     - 10 kOhm
   * - CLK
     - 1 MHz, 50 % duty cycle
     - 100 Ohm, 2 ns edges
   * - CODE, RST_N
     - VDDL logic levels
     - 100 Ohm, 2 ns edges
   * - OUT
     - 10 pF to VSS
     -

Transfer function
-----------------

The output is offset binary about VREF. With the mirror calibrated,

.. code-block:: text

   V_OUT = VREF + (CODE - 512) * LSB
   LSB   = I_u * R_f

where ``I_u`` is the unit current of the array and ``R_f`` the feedback resistor of the output
amplifier. The unit current is derived from IBIAS, 100 nA for 1 uA, and ``R_f`` is 20 kOhm of
rppd, so the LSB is 2.0 mV at tt. Code 0 gives VREF - 1.024 V and code 1023 gives VREF + 1.022 V,
which is 0.626 V to 2.672 V at VDD = 3.3 V. Device mismatch also adds an offset at mid code,
which calibration does not correct.

Calibration trims only the mirror, never the gain. The LSB is proportional to IBIAS, so 1 % more
bias current gives a 1 % larger LSB. It is also proportional to the sheet resistance of rppd,
which is 260 Ohm/sq typical, 234 Ohm/sq at bcs and 286 Ohm/sq at wcs, with a first-order
temperature coefficient of 170 ppm/K (0.4 ppm/K2 second order). The table below gives the
resulting ``R_f`` and LSB at each corner for exactly 1 uA of IBIAS. It is computed from these
resistor figures and is not a simulation result.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 17 17

   * - Corner
     - rppd and temperature
     - R_f (kOhm)
     - LSB (mV)
     - Span, code 0 to 1023 (V)
   * - tt
     - typical, 27 C
     - 20.0
     - 2.00
     - 2.046
   * - ss_cold
     - wcs, -40 C
     - 21.8
     - 2.18
     - 2.229
   * - ff_hot
     - bcs, 125 C
     - 18.4
     - 1.84
     - 1.879

Without device mismatch, over the whole range of the resistor and of temperature the LSB lies
between 1.78 mV and 2.25 mV. Device mismatch in the bias cell's mirrors moves the LSB further,
and calibration does not correct it. If you need an absolute threshold, you can derive IBIAS
from a voltage reference across an rppd resistor on the same chip. The LSB then depends on the
ratio of the two resistors and on that mismatch instead of the sheet resistance.

Start-up and calibration
------------------------

The mirror sinks 512 units of current from the summing node whenever the MSB is set, so the step
from code 511 to 512 is exact only when the mirror gain M is exactly 512 units. Calibration
forces code 512, opens the amplifier's feedback, and lets the comparator read the sign of the
remaining current at the summing node. Six decisions set the trim, MSB first. The trim moves
the mirror gain in steps of 0.25 LSB, from 8 LSB below to 7.75 LSB above its value at the middle
code 32.

Power up the macro as follows:

#. Ramp VDD and VDDL with RST_N low. Either supply may come first. While RST_N is low, the trim
   rests at 32 and CODE passes straight to the switches, so OUT follows CODE without a clock.
   The major carry is then uncorrected.
#. Let the supplies and the temperature reach their operating values, apply IBIAS and VREF, and
   start CLK at 1 MHz. Calibration takes place at the supply and temperature present at that
   time.
#. Release RST_N. It may rise at the end of the supply ramp, because the controller first waits
   20 cycles for the bias to settle. CODE is ignored during calibration, and OUT is invalid
   because the amplifier's feedback is opened for each decision.
#. Wait for READY. It rises on the 62nd rising edge of CLK after RST_N rises, 61 to 62 us
   after the release depending on its phase to CLK, against a limit of 80 cycles. OUT follows
   CODE from then on.

The trim is held for as long as RST_N stays high. Pulling RST_N low returns the macro to the
untrimmed mode and returns the trim to 32, and the next rising edge starts a new calibration. Note
that the drift of the major carry with supply and temperature after calibration has not been
simulated. If your application moves far from the calibration point, you should recalibrate.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Value
   * - CLK frequency
     - 1 MHz
   * - CODE change
     - Within 300 ns after a rising edge of CLK. The controller's timing is closed with CODE
       arriving up to 30 % of the period after the edge, and with a minimum input delay of 0.
   * - CODE loaded
     - On the rising edge of CLK once READY is high, and without a clock while RST_N is low
   * - RST_N
     - Asynchronous. A release close to a rising CLK edge can be seen one edge late by some
       flip-flops, which makes the wait one cycle longer.
   * - Settling of a full-scale step
     - Within 1 LSB, at most 5 us after the edge that loads the code (``settle`` row)
   * - READY
     - Rises on the 62nd rising CLK edge after RST_N rises (``ready`` row, at most 80)

Settling is timed from the CLK edge that loads CODE, because CODE is registered on CLK. The
full-scale testbench runs the macro untrimmed, where CODE reaches the switches directly, so it
times each step from the CODE edge itself. The register's clock-to-output delay in normal mode
is not included in the settling figures.

Gate voltage of the HV devices
------------------------------

The analog part uses sg13_hv devices, and several of them see the whole supply between gate and
source. The SG13G2 Process Specification (sections 2.4 to 2.6, HV-NMOS, HV-PMOS and HV-iNMOS)
rates VGS at 3.3 V maximum at 27 C, for gate lengths from 0.6 um (NMOS) and 0.5 um (PMOS). The
specification of this macro runs VDD up to 3.6 V, where those gates see 3.6 V. The kit's own I/O
cells use the same devices and are characterised at 3.6 V, which is the condition this macro
relies on.

Every HV device is at least as long as the rated length of its type, 0.6 um for NMOS and
0.5 um for PMOS. The shortest devices sit at those lengths: the PMOS switches of the array and
the level shifters' PMOS drivers at 0.5 um, and the sink's MSB steering and trim switches, the
output amplifier's NMOS output device, the feedback switches, the comparator's NMOS devices and
the level shifters' NMOS devices at 0.6 um, with their widths scaled to keep their
on-resistance and speed. ``make gates`` (part of ``make check``) lists every HV device of the built netlists
and of the extracted sink that is shorter than its rated length, and fails on any. No
gate-oxide lifetime assessment has been made for the macro at 3.3 V or at 3.6 V.

Results
-------

Every row of the specification and every row that the project adds is listed below, with its
limit and the netlist or model that its figure comes from. "Schematic, extracted sink" means that the
leaf cells are simulated as schematics with estimated wire loads, and the drawn sink as its
extracted netlist. Rows with seeds give the range over fixed mismatch seeds, and rows timed at
both ends of the temperature range give the figures at -40 C and 125 C of each corner. A cell
marked "not judged" lies outside the corners of its row.

.. list-table::
   :header-rows: 1
   :widths: 15 13 14 9 9 9 31

   * - Row
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
     - Note
   * - ``dnl_carry``
     - within +-0.5 LSB
     - schematic, extracted sink
     - -0.170 to +0.092
     - -0.142 to +0.031
     - -0.072 to +0.090
     - DNL from code 511 to 512 after calibration, 5 seeds
   * - ``ready``
     - at most 80 cycles
     - schematic, extracted sink
     - 61.5
     - 61.5
     - 61.5
     - 5 seeds
   * - ``settle``
     - at most 5 us
     - schematic, extracted sink
     - 1.11 / 0.849
     - 1.21 / 1.01
     - 1.03 / 0.718
     - Code 0 to 1023, to 1 LSB, at -40 C and 125 C
   * - ``settle_stretch``
     - at most 2 us
     - schematic, extracted sink
     - 1.11 / 0.849
     - 1.21 / 1.01
     - 1.03 / 0.718
     - Stretch goal, gates nothing
   * - ``span_typical``
     - 2.0255 to 2.0665 V
     - schematic, extracted sink
     - 2.0434
     - not judged
     - not judged
     - Code 0 to code 1023
   * - ``end_linearity``
     - at most 1 LSB
     - schematic, extracted sink
     - 0.042 / 0.093
     - 0.052 / 0.071
     - 0.027 / 0.091
     - Codes 0 and 1023 against the line through two codes of their half, at -40 C and 125 C
   * - ``psrr``
     - at least 40 dB
     - schematic, extracted sink
     - 64.7
     - 63.3
     - 67.4
     - VDD to OUT at 100 kHz, code 512
   * - ``pm_amp``
     - at least 55 deg
     - schematic, extracted sink
     - 85.7
     - 86.4
     - 84.2
     - Output amplifier with 10 pF, worst of codes 0, 512 and 1023
   * - ``pm_out``
     - at least 45 deg
     - schematic, extracted sink
     - 88.1
     - 88.5
     - 87.8
     - Out-line cascode loop, codes 0 and 1023
   * - ``pm_dump``
     - at least 45 deg
     - schematic, extracted sink
     - 89.3
     - 89.4
     - 89.2
     - Dump-line cascode loop, code 0
   * - ``pm_segment``
     - at least 45 deg
     - schematic, extracted sink
     - 89.6
     - 89.7
     - 89.5
     - Segment cascode loop, code 0
   * - ``pm_mirror``
     - at least 45 deg
     - schematic, extracted sink
     - 70.4
     - 70.8
     - 69.8
     - Sink-mirror cascode loop, code 0
   * - ``startup``
     - at most 20 us
     - schematic, extracted sink
     - 8.11
     - 8.96
     - 7.45
     - From the end of the supply ramp to OUT within 1 LSB, codes 512 and 0, both supply orders
   * - ``idd``
     - at most 500 uA
     - schematic, extracted sink
     - 189.4
     - not judged
     - not judged
     - VDD current at code 512 after calibration
   * - ``inl_model``
     - at most 1.0 LSB
     - model
     - 0.083 to 0.241
     - 0.105 to 0.261
     - 0.066 to 0.221
     - Worst INL against the end-point line over all 1024 codes after calibration, 20 seeds
   * - ``inl_model_stretch``
     - at most 0.5 LSB
     - model
     - 0.083 to 0.241
     - 0.105 to 0.261
     - 0.066 to 0.221
     - Stretch goal, 20 seeds, gates nothing
   * - ``agreement``
     - at most 1.0 LSB
     - model and schematic
     - 0.017
     - not judged
     - not judged
     - Largest difference at 16 codes, both at trim 32 with the logic held still
   * - ``ctrl_bench``
     - 0 failures
     - model and RTL
     - 0
     - not judged
     - not judged
     - Self-checking bench of the controller around the model in Icarus
   * - ``ctrl_reset``
     - 0 unknown outputs
     - RTL
     - 0
     - not judged
     - not judged
     - Reset test in Icarus
   * - ``ctrl_route``
     - 0 violations
     - routed controller
     - 0
     - not judged
     - not judged
     - Stock OpenROAD flow
   * - ``ctrl_setup``
     - at least 0 ns
     - routed controller
     - 198.56
     - not judged
     - not judged
     - Worst of the flow's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, 5 % derate
   * - ``ctrl_hold``
     - at least 0 ns
     - routed controller
     - 0.101
     - not judged
     - not judged
     - As ``ctrl_setup``
   * - ``ready_error``
     - within +-1 LSB
     - schematic, extracted sink
     - -0.0030 to +0.0028
     - -0.0029 to +0.0023
     - -0.0040 to +0.0056
     - Project row. OUT at READY against the settled output at code 0, 5 seeds
   * - ``trim_code``
     - 4 to 59
     - schematic, extracted sink
     - 24 to 43
     - 23 to 44
     - 25 to 43
     - Project row. Trim code after calibration, 5 seeds
   * - ``trim_step_max``
     - at most 0.35 LSB
     - schematic, extracted sink
     - 0.262 to 0.305
     - 0.261 to 0.309
     - 0.264 to 0.300
     - Project row. Largest trim step over the 64 codes, 5 seeds
   * - ``trim_step_min``
     - at least 0.15 LSB
     - schematic, extracted sink
     - 0.227 to 0.246
     - 0.224 to 0.245
     - 0.234 to 0.249
     - Project row. Smallest trim step over the 64 codes, 5 seeds
   * - ``pm_bias``
     - at least 45 deg
     - schematic, extracted sink
     - 75.1
     - 76.7
     - 73.0
     - Project row. Gate-line loop with the whole VGP load
   * - ``pm_amp_cal``
     - at least 55 deg
     - schematic, extracted sink
     - 59.1
     - 60.6
     - 58.0
     - Project row. Output amplifier with C_int on SUM, calibration closed phase
   * - ``gm_amp``
     - at least 10 dB
     - schematic, extracted sink
     - 18.0
     - 15.2
     - 18.1
     - Project row. Output amplifier gain margin, worst of the four states
   * - ``outpath_inl``
     - at most 0.2 LSB
     - schematic
     - 0.017
     - 0.012
     - 0.089
     - Project row. Amplifier and feedback alone, +-51.2 uA into SUM
   * - ``psrr_code0``
     - at least 40 dB
     - schematic, extracted sink
     - 62.5
     - 59.2
     - 49.8
     - Project row. VDD to OUT at 100 kHz, code 0
   * - ``psrr_code1023``
     - at least 40 dB
     - schematic, extracted sink
     - 59.7
     - 54.3
     - 50.4
     - Project row. VDD to OUT at 100 kHz, code 1023
   * - ``psrr_band``
     - at least 40 dB
     - schematic, extracted sink
     - 52.8
     - 52.1
     - 54.0
     - Project row. Worst from 10 kHz to 300 kHz, code 512
   * - ``psrr_code0_band``
     - at least 40 dB
     - schematic, extracted sink
     - 45.4
     - 45.7
     - 43.9
     - Project row. Worst from 10 kHz to 300 kHz, code 0
   * - ``psrr_code1023_band``
     - at least 40 dB
     - schematic, extracted sink
     - 46.9
     - 46.3
     - 44.6
     - Project row. Worst from 10 kHz to 300 kHz, code 1023
   * - ``psrr_1mhz``
     - at least 40 dB
     - schematic, extracted sink
     - 41.7
     - 41.2
     - 41.9
     - Project stretch row. 1 MHz, code 512, gates nothing
   * - ``psrr_code0_1mhz``
     - at least 40 dB
     - schematic, extracted sink
     - 42.4
     - 41.1
     - 42.4
     - Project stretch row. 1 MHz, code 0, gates nothing
   * - ``psrr_code1023_1mhz``
     - at least 40 dB
     - schematic, extracted sink
     - 38.0
     - 36.8
     - 38.7
     - Project stretch row. 1 MHz, code 1023, gates nothing
   * - ``transfer_inl``
     - at most 0.5 LSB
     - schematic, extracted sink
     - 0.024
     - not judged
     - not judged
     - Project row. INL at the 16 codes of ``transfer`` at trim 32, before calibration
   * - ``startup_ff_cold``
     - at most 20 us
     - schematic, extracted sink
     - not judged
     - not judged
     - 5.51
     - Project row. As ``startup``, fast devices at 3.6 V and -40 C
   * - ``pm_amp_ff_cold``
     - at least 55 deg
     - schematic, extracted sink
     - not judged
     - not judged
     - 85.5
     - Project row. Output amplifier phase margin, fast devices at 3.6 V and -40 C
   * - ``gm_amp_ff_cold``
     - at least 10 dB
     - schematic, extracted sink
     - not judged
     - not judged
     - 16.1
     - Project row. Output amplifier gain margin, fast devices at 3.6 V and -40 C
   * - ``sink_gain``
     - 511.5 to 512.5 units
     - extracted sink
     - 512.02
     - 511.96
     - 512.14
     - Project row of the drawn sink. Mirror gain at trim code 32 with 513 input units

The figures come from one CI run on a clean clone on 2026-12-25 (``signoff run
signoff/thedra.toml`` and ``signoff run signoff/sink.toml``), which ended SIGNOFF PASS for both.
The controller's flow times its own slow and fast corners in one run, so its figures stand in
the tt column.

Plots
-----

Every plot below is made by ``make plots``, which runs ``doc/plots/plots.tcl``. The driver runs
one bench at a time with nominal devices at tt, reads the data files that the bench writes, and
renders the PNG with the gnuplot script of the same name beside it. The runs use the schematics
with the extracted sink, as the sign-off runs do. No plot shows mismatch, ss_cold or ff_hot.

.. figure:: plots/transfer.png
   :width: 640

   Output voltage against code over all 1024 codes, from the real-number model after its own
   calibration (trim code 32). Run: ``signoff sim signoff/thedra.toml model --corner tt
   --samples 0 --out build/plots/model``, nominal devices at tt.

.. figure:: plots/linearity.png
   :width: 640

   INL and DNL against the end-point line, from the same model run. Without mismatch the only
   error left is the major carry, 0.019 LSB in this run, and the worst INL is 0.009 LSB.

.. figure:: plots/fullscale_step.png
   :width: 640

   Full-scale step from code 0 to 1023 and back, at 27 C. Run: ``signoff sim
   signoff/thedra.toml fullscale --corner tt --samples 0 --out build/plots/fullscale``,
   nominal devices at tt. The testbench holds RST_N low, so the macro is untrimmed and CODE
   reaches the switches without the register. Time is counted from each CODE edge (49 us and
   57 us in the testbench), which stands in for the loading CLK edge of normal mode.

.. figure:: plots/fullscale_settle.png
   :width: 640

   The same two edges as the distance from the settled level, in LSB of the run's own span
   (span / 1023). The shaded band is the 1 LSB of the ``settle`` row and the dashed lines mark
   0.5 LSB. The times in the legend are the bench's own ``settle_us`` and ``settle_fall_us``.

.. figure:: plots/psrr.png
   :width: 640

   Rejection of a ripple on VDD at OUT, at codes 0, 512 and 1023, with a clean VREF through its
   10 kOhm source. These figures and the rejection rows above hold only for such a VREF (Pins,
   VREF). Run: ``signoff sim
   signoff/thedra.toml psrr --corner tt --samples 0 --out build/plots/psrr``, nominal devices at
   tt. At 100 kHz code 512 gives 64.7 dB, and codes 0 and 1023 give 62.5 and 59.7 dB. The worst
   figures from 10 kHz to 300 kHz are 52.8, 45.4 and 46.9 dB at codes 512, 0 and 1023. The gate
   line sits on a diode to VDD, and the out-line switches turn on to a level that follows VDD,
   so the end codes stay near 49 dB at low frequency and above 45 dB across the band. The peak
   near 100 kHz at the end codes is where the loop's falling correction meets the capacitive
   match of the reference network (CK in the bias cell), so the 100 kHz figures of the end
   codes sit on that peak, and the band figures are the ones to design with. At 1 MHz the
   figures are 41.7, 42.4 and 38.0 dB, so a ripple near 1 MHz should be filtered on the chip
   where code 1023 sets a threshold.

.. figure:: plots/loop_gain.png
   :width: 640

   Loop gain and phase of the output amplifier with 10 pF in normal mode, at codes 0, 512 and
   1023, from the voltage and current injection runs. The legend gives the unity-gain
   frequency and the phase margin of each code. Run: ``signoff sim signoff/thedra.toml
   stability --corner tt --samples 0 --out build/plots/stability``, nominal devices at tt.

Sink layout
-----------

The sink contains the mirror (M1, M2 and the six trim segments), its cascode, the MSB steering
and the PMOS-input OTA of the mirror loop. It is the only drawn block, and every result above
that names the extracted sink simulates its extracted netlist. ``layout/sink.tcl`` draws it in Magic and writes the
picture below.

.. figure:: sink_layout.png
   :width: 400

   The drawn sink, 117.7 um by 252.0 um. M1 and M2 are single 9 um fingers in four rows of five
   in the middle, placed as a checkerboard that is point symmetric about the centre, with a dummy
   finger at each row end. Each trim stack is split in two halves, above and below the mirror
   rows. The OTA's PMOS row sits in one N-well inside a ring of well ties, and the Metal3 trunks
   at the right carry the nets between rows to the ports at the top edge. A VSS trunk runs
   beside each trunk that joins the two halves of a trim stack, so that the stacks do not
   couple to each other.

The sink's own configuration (``signoff run signoff/sink.toml``) judges the drawn cell alone: the
kit's DRC, LVS against the schematic, and the ``sink_gain`` row on the extracted netlist.
