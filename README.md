# THEDRA

THEDRA is a 10-bit voltage-output current-steering DAC hard macro on IHP SG13G2. It sets
regulator and charger thresholds inside a power-management chip. A binary-weighted array of
100 nA PMOS unit sources drives a transimpedance output amplifier, and the code's MSB steers a
calibrated NMOS sink mirror onto the summing node. Active cascodes hold every line at the
reference's drain voltage. The mirror is trimmed by a 6-bit successive approximation at
start-up, so the major carry (code 511 to 512) stays within 0.5 LSB at every corner.

The output is offset binary about VREF (half supply) with a 2.0 mV LSB, from VREF - 1.024 V at
code 0 to VREF + 1.022 V at code 1023, into 10 pF. The analog supply is 3.0 to 3.6 V
(sg13_hv devices) and the logic supply 1.08 to 1.32 V (sg13_lv devices), from -40 to 125 C.

To place the macro in a chip, read the datasheet in `doc/datasheet.rst`, whose plots `make plots` writes again.

```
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
```

## Results

The figures below come from one CI run on a clean clone on 2026-12-25 (`.ci/run`, which runs
`signoff run signoff/thedra.toml` and `signoff run signoff/sink.toml`), on the circuit and
settings of this revision. Both configurations end SIGNOFF PASS. Transistor rows simulate the
leaf cells as schematics with estimated wire loads and the sink as the netlist extracted from its
layout. Model rows come from the real-number model with parameters from block runs on the same
netlists at the same corner and seed. Rows with seeds give the range over the lock's fixed
mismatch seeds (5, or 20 for the model). `settle` and `end_linearity` give the figure at -40 C,
then at 125 C, of each corner.

| row | limit | source | tt | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 125 C) |
|---|---|---|---|---|---|
| dnl_carry, LSB | within ±0.5 | transistors | -0.170 to +0.092 | -0.142 to +0.031 | -0.072 to +0.090 |
| ready, cycles | ≤ 80 | transistors | 61.5 | 61.5 | 61.5 |
| settle, us | ≤ 5 (stretch 2) | transistors | 1.11 / 0.849 | 1.21 / 1.01 | 1.03 / 0.718 |
| span_typical, V | 2.0255 to 2.0665 | transistors | 2.0434 |  |  |
| end_linearity, LSB | ≤ 1 | transistors | 0.042 / 0.093 | 0.052 / 0.071 | 0.027 / 0.091 |
| psrr (code 512), dB | ≥ 40 | transistors | 64.7 | 63.3 | 67.4 |
| pm_amp, deg | ≥ 55 | transistors | 85.7 | 86.4 | 84.2 |
| pm_out, deg | ≥ 45 | transistors | 88.1 | 88.5 | 87.8 |
| pm_dump, deg | ≥ 45 | transistors | 89.3 | 89.4 | 89.2 |
| pm_segment, deg | ≥ 45 | transistors | 89.6 | 89.7 | 89.5 |
| pm_mirror, deg | ≥ 45 | transistors | 70.4 | 70.8 | 69.8 |
| startup, us | ≤ 20 | transistors | 8.11 | 8.96 | 7.45 |
| idd at mid code, uA | ≤ 500 | transistors | 189.4 |  |  |
| inl_model, LSB | ≤ 1 (stretch 0.5) | model | 0.083 to 0.241 | 0.105 to 0.261 | 0.066 to 0.221 |
| agreement, LSB | ≤ 1 | model and transistors | 0.017 |  |  |
| ctrl_bench, failures | 0 | RTL and model | 0 |  |  |
| ctrl_reset, unknown outputs | 0 | RTL | 0 |  |  |
| ctrl_route, violations | 0 | routed controller | 0 |  |  |
| ctrl_setup, ns | ≥ 0 | routed controller | 198.56 |  |  |
| ctrl_hold, ns | ≥ 0 | routed controller | 0.101 |  |  |
| ready_error, LSB (own row) | within ±1 | transistors | -0.0030 to +0.0028 | -0.0029 to +0.0023 | -0.0040 to +0.0056 |
| trim_code (own row) | 4 to 59 | transistors | 24 to 43 | 23 to 44 | 25 to 43 |
| trim_step_max, LSB (own row) | ≤ 0.35 | transistors | 0.262 to 0.305 | 0.261 to 0.309 | 0.264 to 0.300 |
| trim_step_min, LSB (own row) | ≥ 0.15 | transistors | 0.227 to 0.246 | 0.224 to 0.245 | 0.234 to 0.249 |
| pm_bias, deg (own row) | ≥ 45 | transistors | 75.1 | 76.7 | 73.0 |
| pm_amp_cal, deg (own row) | ≥ 55 | transistors | 59.1 | 60.6 | 58.0 |
| gm_amp, dB (own row) | ≥ 10 | transistors | 18.0 | 15.2 | 18.1 |
| outpath_inl, LSB (own row) | ≤ 0.2 | transistors, schematic only | 0.017 | 0.012 | 0.089 |
| psrr_code0, dB (own row) | ≥ 40 | transistors | 62.5 | 59.2 | 49.8 |
| psrr_code1023, dB (own row) | ≥ 40 | transistors | 59.7 | 54.3 | 50.4 |
| psrr_band, dB (own row) | ≥ 40 | transistors | 52.8 | 52.1 | 54.0 |
| psrr_code0_band, dB (own row) | ≥ 40 | transistors | 45.4 | 45.7 | 43.9 |
| psrr_code1023_band, dB (own row) | ≥ 40 | transistors | 46.9 | 46.3 | 44.6 |
| psrr_1mhz, dB (own stretch row) | ≥ 40 | transistors | 41.7 | 41.2 | 41.9 |
| psrr_code0_1mhz, dB (own stretch row) | ≥ 40 | transistors | 42.4 | 41.1 | 42.4 |
| psrr_code1023_1mhz, dB (own stretch row) | ≥ 40 | transistors | 38.0 | 36.8 | 38.7 |
| transfer_inl, LSB (own row) | ≤ 0.5 | transistors | 0.024 |  |  |
| startup_ff_cold, us (own row) | ≤ 20 | transistors | | | 5.51 at -40 C |
| pm_amp_ff_cold, deg (own row) | ≥ 55 | transistors | | | 85.5 at -40 C |
| gm_amp_ff_cold, dB (own row) | ≥ 10 | transistors | | | 16.1 at -40 C |
| sink_gain, units (sink.toml) | 511.5 to 512.5 | extracted sink | 512.02 | 511.96 | 512.14 |

The ctrl rows time the routed controller at its own slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners in one run, so they stand in the tt column. The `outpath` bench simulates the
amplifier and feedback alone, without the sink. The rows that end in `_ff_cold` run the fast
corner at -40 C, where the amplifier once rang at start-up. The band rejection rows hold the worst
figure from 10 kHz to 300 kHz at codes 0, 512 and 1023: the gate line sits on a diode to VDD,
the out-line switches turn on to a level that follows VDD, and the line OTAs take DREF from a
copy of the reference branch. The 100 kHz figures of the end codes sit on a peak where the
loop's correction meets the capacitive match of the reference network (datasheet). At 1 MHz, a stretch figure, code 1023
stays below 40 dB. The five planted faults are each caught by their row in the same run.

`signoff/pending` lists a finding in a kit file (the kit's KLayout deck misses two wide lines
side by side, which `scripts/layout_rules.tcl` counts instead), the simulator stop in fast
start-up events that is not mended (design notes), and the parts that are not built yet:
power-down with trim load and readback, the carry-drift bench and the drawing of the other
leaves.

### Run times

The CI run took 34.6 minutes on this machine's 8 cores and 211 core-minutes of CPU time
(`/usr/bin/time` around `.ci/run`, builds and the controller's flow included). Both are above
the aims of 30 minutes and 200 core-minutes. The run folders of the report
(`build/signoff/thedra`) give these wall times, which add up to more than the CPU time because
the transients run three to six times longer side by side than alone:

| bench | runs | sum, min | longest run, s |
|---|---|---|---|
| calibrate | 16 | 130.3 | 969 |
| model | 60 | 86.5 | 144 |
| fullscale | 7 | 77.5 | 716 |
| startup | 4 | 73.9 | 1809 |
| mirror_trim | 15 | 8.5 | 54 |
| ctrl_flow | 1 | 3.1 | 188 |
| stability | 4 | 1.8 | 41 |
| agreement, transfer, psrr, gateline, outpath, ctrl_bench, ctrl_reset | 11 | 2.2 | 54 |

The planted faults took 264 s of wall time after the rows. The longest single run is the
start-up at fast devices and -40 C (`startup_ff_cold`), which took 1809 s in the run, while
the start-up at tt and at tt, -40 C took 265 s side by side with nothing else running, and a
calibration at tt took 969 s in the run against 292 s alone. Runs in the CI run therefore
exceed the 10 minutes allowed for one run. The design notes record the cause as far as it was
traced.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with XSPICE and its Icarus
co-simulation library, xschem, Icarus Verilog, Tcl 8.6, and `signoff`, the project's sign-off
command. The controller's flow also needs OpenROAD, OpenSTA, Yosys with read_slang and the
OpenROAD flow scripts. `.ci/run` installs what Debian provides and stops with a message when a tool
is missing.

To run the whole macro at typical (calibration, then a full-scale step) and print its figures:

    make sim

To run what CI runs, the project's own tests, the layout rule check on the drawn sink, and then every sign-off configuration:

    make test

The own tests include `make gates`, which lists every sg13_hv device of the built netlists and
of the extracted sink that is shorter than its rated gate length (0.6 um NMOS, 0.5 um PMOS) and
fails on any.

To run the shortest block benches at the crossing corners (about four minutes, not part of CI)
and write `doc/crossings.rst` again:

    make crossings

To run the benches of the datasheet's plots at tt and draw them again (about three minutes, not
part of CI; it needs gnuplot, Debian's `gnuplot-nox`):

    make plots

`signoff run signoff/thedra.toml` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints;
SIGNOFF FAIL fails CI.

## Sink layout

The sink (mirror, trim segments, cascodes, MSB steering and the mirror OTA) is drawn by
`layout/sink.tcl` in Magic, which writes `build/gds/sink.gds` (`make layout`) and the picture
`doc/sink_layout.png`. M1 and M2 are single 9 um fingers in four rows of five, placed as a
checkerboard that is point symmetric about the array centre, with a dummy finger at each row end.
Each trim stack is split in two halves, the first above and the second below the mirror rows,
each centred on the array axis. A VSS trunk runs beside each Metal3 trunk that joins the two halves
of a trim stack, tied at every substrate tie it crosses, so that the stacks do not couple to
each other. Every row of devices has its own channel of Metal2 tracks, and
the nets that join rows run on Metal3 trunks at the right, where the ports are labelled at the
top edge. A substrate tie runs across the cell beside every row, and the ties join into a ring.
The OTA's PMOS row sits in one N-well inside a ring of well ties.

`signoff run signoff/sink.toml` judges the drawn cell on its own.

| item | result |
|---|---|
| cell | 117.7 um x 252.0 um, 29,828 um2 |
| DRC (kit deck) | no violation |
| LVS | 110 devices and 24 ports match |
| extracted wiring capacitance | 1738 fF (IN 643, D2 147, D1 137) |
| M(trim 32), units, row `sink_gain` | 512.02 (tt), 511.96 (ss_cold), 512.14 (ff_hot), limit 512 ± 0.5 |
| trim steps, LSB | 0.2470 to 0.2502 (tt), 0.2455 to 0.2493 (ss_cold), 0.2505 to 0.2531 (ff_hot) |

The macro benches simulate the extracted sink. With it the mirror loop (`mirror_trim` at tt)
has a UGB of 3.12 MHz and 70.8 deg of margin, against 3.73 MHz and 77.2 deg on the schematic.

## Layout rules

Two of the kit's rules are measured on the drawn layout by `scripts/layout_rules.tcl`, in addition
to the kit's DRC. To check the drawn sink block (`build/gds/sink.gds`), run:

    make rules

You can check any GDS file with `tclsh scripts/layout_rules.tcl FILE.gds [TOPCELL]`. The top cell
can be left out when the file has only one unreferenced cell. References are flattened, with
rotations by multiples of 90 degrees, mirroring and arrays. The script prints its figures as
`name = number`, lists every violation with its place in um, and ends with RULES PASS or RULES
FAIL. It exits with 1 on a violation, and with 2 when the file is missing, truncated or garbled,
when the top cell is unknown, or when a measured layer holds a shape that is not Manhattan.

| rule | layer | minimum space | wide line | parallel run |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 um | wider than 0.3 um | above 1 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um | wider than 0.39 um | above 1 um |
| M1.f to M5.f | Metal1 to Metal5 | 0.6 um | wider than 10 um | above 10 um |
| TM2.bR | TopMetal2 | 5 um | wider than 5 um | above 50 um |

LU.b requires every point of N+ active outside NWell to lie within 20 um of a substrate tie. N+
is Activ not covered by pSD or by nSD block, and a substrate tie is a connected piece of Activ
under pSD, outside NWell and PWell block, that holds a contact. The worst Euclidean distance is
found to within 1 nm. Note that the kit's own LU.b check flags an N+ area only when all of it lies
beyond 20 um, so this measurement is stricter.

A wide line is the part of a merged shape that is left when the shape is shrunk and grown again by
half the width. A space is counted between facing edges of two different shapes, of which at least
one side is wide, so a notch inside one shape is not counted. Two wide lines side by side are
counted, although the kit's deck misses them because its separation check is shielded.

| figure | meaning |
|---|---|
| `lu_b_nplus_areas`, `lu_b_ties` | N+ areas and substrate ties found |
| `lu_b_worst_um` | largest distance from a point of N+ to the nearest tie |
| `lu_b_worst_x_um`, `lu_b_worst_y_um` | place of that point |
| `m1_e_space_um` and so on, one for each rule | smallest space under the rule, printed when the rule applies to a pair |
| `m1_e_violations` and so on, one for each rule | violations of the rule |
| `violations` | all violations |

The layer numbers are those of the kit's KLayout DRC deck:

| layer | GDS layer |
|---|---|
| Activ | 1/0 |
| Cont | 6/0 |
| nSD block | 7/21 |
| pSD | 14/0 |
| NWell | 31/0 |
| PWell block | 46/21 |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 |
| TopMetal2 | 134/0 |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with their symbols, and the scripts that write the array, sink and OTA schematics |
| `layout/` | the Magic script that draws the sink |
| `spice/` | the analog top (`thedra_core`, `thedra_analog`) and the controller's co-simulation wrapper |
| `rtl/` | the calibration controller and the real-number model |
| `flow/` | the controller's OpenROAD flow script, its design files in `flow/ctrl/` and its report readers |
| `benches/` | the macro benches, the model's sweep and the controller's bench; `benches/blocks/` holds the block benches |
| `scripts/` | measurement procedures, bench post-processing, the model's and the agreement's command benches, the symbol writer, the layout rule check and the crossing runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model's readers, the plot data, the layout rule check, the crossing runs, the flow reports and the controller; planted faults |
| `doc/` | datasheet, design review, design notes and the crossing runs; `doc/plots/` holds the datasheet's plots with their generators |

## Macro ports

| port | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| IBIAS | in | VDD | 1 uA is drawn out of this pin |
| VREF | in | VDD | half supply, free of the VDD ripple (datasheet, Pins); gate and C_int loads only |
| OUT | out | VDD | DAC output, 10 pF |
| CLK | in | VDDL | 1 MHz |
| RST_N | in | VDDL | low: untrimmed operation; rising: starts calibration |
| CODE[9:0] | in | VDDL | offset-binary code |
| READY | out | VDDL | high once calibration is done; OUT is valid from then |

## Calibration

After RST_N rises the controller waits 20 cycles for the bias to settle, then forces code 512
and connects C_int between SUM and VREF. Each of the six trim bits, MSB first, takes six cycles:
three with the feedback closed, in which the trial trim settles, and three with the force-sense
switch open and the half-step source on. The comparator strobes at the end of the second open
cycle, and its decision is registered at the end of the third, before the switch closes. A
decision of 1 means that the mirror is too strong and clears the trial bit. READY rises 6 cycles
after the last decision, at cycle 62 of the 80 allowed.

`make ctrl_flow` takes the controller (`rtl/thedra_ctrl.sv`) through the stock OpenROAD flow
scripts for ihp-sg13g2, from Yosys with read_slang to the routed and filled block, with the design
files in `flow/ctrl/` and two cores. The flow is taken from `$FLOW_HOME`, or from `/opt/orfs/flow`
when that is unset, and writes everything under `build/flow/`. It repairs timing at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the standard cells. The script
`flow/ctrl_flow.tcl` then times the routed netlist with its extracted parasitics in OpenSTA, one
corner at a time with a 5 % derate, reads the detailed router's last violation count from its log,
and prints the three figures of the `ctrl_flow` bench. The constraints clock CLK at 1 MHz with
5 ns of setup and 0.1 ns of hold uncertainty, and leave 30 % of the period outside the block for
CODE, COMP and every output. RST_N is asynchronous, so its paths are bounded to half a period and
have no removal check. The worst setup path is therefore RST_N through the reset multiplexer to
the switch outputs. In the run below (`signoff sim signoff/thedra.toml ctrl_flow` on 2026-12-24,
2 min 2 s on two cores) the block has 36 flip-flops among 273 cells on a 138.7 um square die. The
hold repair added 26 delay cells, 20 of them on the CODE inputs, whose minimum input delay is 0.

| figure | slow | fast | reported | limit |
|---|---|---|---|---|
| route_violations | | | 0 | at most 0 |
| setup_slack_ns | 198.563 | 199.403 | 198.563 | at least 0 |
| hold_slack_ns | 0.380 | 0.101 | 0.101 | at least 0 |

The controller's bench (`benches/ctrl_bench.sv`, `make ctrl_bench`) runs the controller inside
the real-number model in Icarus Verilog, so every decision comes from the model's comparator.
It calibrates the nominal mirror and four gain tables whose best trim is 5, 20, 45 and 58, and
expects the trim within one code of the best match, the first trial at cycle 20 and READY at
cycle 62. It also asserts RST_N in the middle of a bit, stops the clock for 40 us in an open
phase, changes CODE on every cycle and holds the comparator high and low, which must end at
trim 0 and 63 with READY raised. In normal mode every code must reach the switches one edge
after it is written, and OUT must lie within 1 LSB of its ideal level at codes 0, 511, 512 and
1023, 5 us after the loading edge. A failed check prints a line that begins with FAIL, and the
last line (`failures = N`) is the figure of the `ctrl_bench` row. The bench takes about one
second, and `signoff sim signoff/thedra.toml ctrl_bench --corner tt` gives 0 failures on the
nominal model. The planted fault `last_decision_skipped` ends the approximation one decision
early, and `make -s ctrl_bench` on a copy with its patch applied reports 11 failures.

## Real-number model

`rtl/thedra_model.sv` models the macro as its transfer equations, with the controller
(`rtl/thedra_ctrl.sv`) inside it exactly as on the transistors. The current into SUM is

    I_SUM = I_dummy + HS * I_half + sum of I_bit(b) over the bits b that are off - MSB * M(trim) * I_segment

where each bit's current is the sum of its own unit currents, and the output is
OUT = V_zero - R_T * I_SUM. V_zero is the output with no current into SUM and R_T the output
path's transimpedance. In calibration the feedback opens and SUM integrates I_SUM on C_int,
so the comparator's decision at the strobe is 1 when I_SUM lies below the current at which the
calibration path's decision flips (I_offset). With the feedback closed the output moves at most
by the slew rate of its direction each 5 ns step and otherwise settles with the amplifier's time
constant.

The `model` bench (`scripts/model_run.tcl`) takes every parameter from block runs at the run's
own corner and seed, in the run's folder, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| parameter | block run |
|---|---|
| unit currents, dummy unit, half step | `benches/blocks/model_units.sp`: the array with every unit written out as its own pair of m = 1 devices, lines held at DREF |
| M(trim) at all 64 codes, segment current | `benches/blocks/sink_gain.sp` on the sink |
| R_T, V_zero | `benches/outpath.sp`, a sweep of the current into SUM over +-51.2 uA |
| slew rates, time constant | `benches/blocks/outpath_step.sp`, current steps into SUM both ways |
| I_offset | `benches/blocks/comparator_offset.sp`: the calibration path with its loads on SUM, a bisection of the current into SUM in 9 steps |

It then runs the model in Icarus Verilog: the carry 511 to 512 before calibration at trim 32,
the calibration, and all 1024 codes. It prints `inl_lsb` and `dnl_lsb` against the end-point
line, `dnl_carry_lsb` after trim, `dnl_carry_raw_lsb` before it, `trim_code`, `ready_cycles` and
`lsb_mv`, and `i_offset_na`. The locked `inl_model` row runs it at three corners with 20 seeds.
A run takes about 50 s, of which the comparator's bisection takes about 30 s.

The `transfer` bench holds the logic still at trim 32 and solves the operating point of the whole
macro at 16 codes (0, 1, 2, 64, 255, 256, 384, 510, 511, 512, 513, 640, 767, 768, 1022 and
1023). The `agreement` bench (`scripts/agreement.tcl`) runs the same deck, runs the model's
block runs at the same corner and seed, holds the model's controller in reset so that its trim is
32 as well, and prints the largest difference at those codes in LSB of the transistors'
end-point line (`error_lsb`). An own row holds the transistors' INL at the 16 codes within
0.5 LSB (`transfer_inl`), and the planted fault `unit_length_slip`, bit 5's lower devices drawn
6.5 um long, moves it to 0.94 LSB (`signoff sim signoff/thedra.toml transfer --corner tt` on a
copy with the patch applied).

## Simulation settings

Every simulation runs with the KLU solver and reltol 1e-4 (`[spice]` in `signoff/thedra.toml`),
with trapezoidal integration. The static benches (psrr, gateline, stability, transfer) start
their operating points from `benches/nodesets.spice`, which picks each node's value by the
supply and by the static state (codes 0, 511, 512 and 1023, and the calibration's closed
phase). A node of one bit follows that bit, and every other node is interpolated on the lower
nine bits, so every code converges directly, with no gmin or source stepping. You must write
that file again after a circuit change:

    make nodesets

The nodesets bench ramps the supply over 20 us in each state. With a 5 us ramp, ngspice stops at
ss_cold in the state of code 1023 ("timestep too small" on a NaN solution), and the 20 us ramp
still stops at fast devices and -40 C, so `make nodesets_ff_cold`, which writes
`benches/nodesets_ff_cold.spice` for the stability runs at that point, stops as well. That file
is the one written before the switch drivers and the faster gate line were added. The design
notes describe the hazard, which is open and listed in `signoff/pending`.

The model's block decks (`benches/blocks/model_units.sp`, `benches/outpath.sp`,
`benches/blocks/outpath_step.sp`) include `benches/bias_nodesets.spice`, which `make nodesets`
writes from the same runs: the bias cell's nodes at code 0 as quadratics in the supply.
`scripts/model.tcl` sets every unrolled unit's inner node, so these decks also converge
without stepping. The units deck stops rather than steps gmin.

The macro transients (calibrate, fullscale, startup) start from 0 V on every node (`uic`),
because every supply starts at 0 V.

The trim sweep has its own nodesets in `benches/blocks/loop_mirror_nodesets.spice`, written by
the script beside it from the sweep's operating points at the three corners.

The controller runs in ngspice through d_cosim and Icarus Verilog. Its inputs pass an
`adc_bridge` with `in_low` equal to `in_high` (VDDL / 2), so every analog level becomes a
valid 0 or 1, and its outputs pass a `dac_bridge` with `out_undef` = 0, so an unknown output
of the logic drives 0 V into the level shifters. Unknowns therefore cannot be seen in the
analog runs; the reset test (`ctrl_reset`) samples the controller's outputs in Icarus before
the first clock edge and counts every X or Z.
