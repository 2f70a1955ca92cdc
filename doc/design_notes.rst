Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was made.

Bias
----

Gate line stuck at VDD after the supply ramp
   In the first transient VGP stayed at VDD for 30 us at tt and never came down at ss_cold.
   The 4.5 pF compensation capacitor holds the reference node RC at VDD through the ramp, and the
   1 uA sink alone needs about 15 us to pull it down. A start-up assist now senses VGP with a
   2/1 um PMOS and pulls RC low until the units conduct.

VBN and the cascode bias held each other off
   A PMOS cascode on the VBN copy took its gate from VCP, while VCP is made by a sink on VBN. Both
   rested at zero current (VBN 0.27 V). The cascode was removed, and the channel-length error it
   was meant to cure is centred by a 1.9 um sink in the reference loop instead.

Oscillation of the pin branch
   The ground-referenced cascode on IBIAS formed a positive loop through the bench's 1 pF: a rise
   of VG lifts the pin, the pin capacitance draws current from the VBP diode, and the VG copy grows.
   VBP rang at about 1.3 MHz with 0.5 V of swing. A 2.4 pF MIM capacitor from VG to VSS keeps that
   loop's gain below one.

Power-on kick leaking supply ripple
   The first start-up device was a long PMOS from VDD to VG with its gate on VSS. It is a 650 kOhm
   resistor rather than the intended 30 nA leak, so 1.5 uA/V of supply ripple reached VG, moved the
   IBIAS pin and its 1 pF, and cut the rejection at code 0 to 17 dB. The kick is now a PMOS whose
   gate node X rests on a capacitor through the ramp and is pulled to VDD by a VBP copy once the
   bias runs, so the device is off in operation.

Unit current moves with the supply at 100 kHz
   With the Kelvin sense, ``signoff sim signoff/thedra.toml psrr`` gives 21.8, 20.8 and 22.7 dB
   at code 0 at tt, ss_cold and ff_hot (codes 1023 alike), against 40 dB. The bench's deck at
   tt, code 0, run by hand with more probes, gives -41 dB at 10 kHz, where VDD - VGP moves
   1.6 mV/V, and -22 dB at 100 kHz, where it moves 15 mV/V and RC 17 mV/V against VDD. At
   100 kHz the gate-line loop (unity gain near 170 kHz) no longer holds the reference, and VBP
   and VBN carry about 1.4 mV/V, which moves the reference sink MNS by about 3 %/V. Two changes
   were tried on that deck and neither is in the cell. A cascode on MNV (gate VG) cut the VCP
   and DREF ripple from 28 and 16 mV/V to 9 and 6 mV/V and left the output unchanged. An ideal
   20 pF from RC to VDD beside CC brought VDD - VGP to 6.2 mV/V and the rejection to 28.6 dB,
   still short, and would move the loop's compensation that the ``pm_bias`` row holds.

   The third attempt changed the cell. Ammeters in a copy of the tt deck at code 0 showed where
   the ripple enters. The reference branch loses about 54 nA/V at 100 kHz into the ground capacitance of
   DREF (31 nA/V in CW3, 8 nA/V in each OTA input), and the sink MNSC/MNS passes 26 nA/V, much
   of it the VBN ripple that MPN copies from VBP. The loop copies these currents into the units
   below its bandwidth, so more loop gain alone does not help. The 8 uA source MCS on VBP also
   moved the follower's VSG. The out line loses a further 0.7 %/V at 100 kHz into the gates of
   its switches, which sit at VSS, and the reference switches lose the same, so the loop cancels
   that part only where it still has gain. The cell changed in three ways:

   - MCS is a diode of 40 devices of 0.8/7 um on VGP, so the follower current follows VDD - VGP
     and no longer VBP.
   - CK, 140 fF of MIM (9.5 by 9.5 um) from VDD into the sink node, hands RC the current that
     the DREF capacitance and the VBN ripple take from the reference branch.
   - CV, 0.64 pF of MIM (20.6 by 20.6 um) from VGP to VSS, cancels the residue that is in phase
     with the supply at 100 kHz. Most of that residue is the channel-length term of MPN, which
     also sets the low-frequency floor of about 49 dB.

   CC went from 4.5 to 3.0 pF (45 by 45 um), which leaves 66 degrees or more of margin. The MIM
   area falls from 3025 to about 2540 um2. With CC at 2.1 pF the rejection was alike, but the
   ``nodesets`` ramp at ss_cold stopped, as described in the next note.
   ``signoff sim signoff/thedra.toml psrr --corner tt`` (and likewise ss_cold and ff_hot) gives:

   =====================  ========  ========  ========
   figure                 tt        ss_cold   ff_hot
   =====================  ========  ========  ========
   code 0 (dB)            53.9      50.7      45.7
   code 1023 (dB)         56.0      48.6      47.1
   code 512 (dB)          64.1      63.5      64.3
   ``pm_bias`` (deg)      68.3      70.2      66.0
   ``start_us`` (us)      3.74      4.72      2.87
   =====================  ========  ========  ========

   ``pm_bias`` comes from the ``gateline`` bench and ``start_us`` from ``startup``, each at the
   same corner. The filter on IBIAS that was added later (see the note on the calibration that
   stopped in the ramp) moved the end-code figures to between 42.7 and 54.5 dB. The ``stability`` rows hold at the three corners (``pm_amp_cal`` 60.4 degrees
   at tt). At tt, ``calibrate --samples 0`` gives trim code 32 and a carry of +0.014 LSB, and
   ``mirror_trim --samples 0`` gives trim steps from 0.247 to 0.250 LSB. CK and CV were sized
   on the tt deck with CC at 2.1 pF, so the null sits near 100 kHz at tt and the margin is
   smaller at the other corners. Away from 100 kHz the tt deck at code 0 gives 49.0 dB at
   10 kHz, 37.8 dB at 178 kHz and 23.7 dB at 1 MHz, against 40.5, 15.7 and 20.6 dB before.
   The psrr, gateline, stability and transfer benches converge without gmin stepping at the
   three corners on the nodesets written again for this cell (next note).
   ``make crossings`` was not run again, so ``doc/crossings.rst`` still shows the previous
   cell's rejection at the crossing corners.

Nodeset ramp stops at ss_cold after the bias change
   After the third supply-rejection change, ``make nodesets`` stops at ss_cold. The
   ``nodesets`` transient ends with "timestep too small" at 6.73 us in the states 512 and
   cal (at 6.2 to 6.3 us in the states 0 and cal with CC at 2.1 pF). tt and ff_hot complete.
   Saving every node of the 2.1 pF run at code 0 showed D2 rising out of 0 V. It doubled about
   every 30 ns at the stop while D1 fell from 0.46 to 0.44 V, so the mirror loop was still
   leaving its railed state as the segment current arrived. The bias now starts sooner
   (``start_us`` 4.72 us at ss_cold against 7.36 us before), which probably moves that step
   into the run. The ``startup`` bench completes at every corner. Unlike the macro benches,
   the nodesets bench held VREF at half the final supply from the first instant, so VREF sat
   up to 1.5 V above VDD early in the ramp, which never happens on the chip. VREF now ramps with VDD in that bench, as on the chip (a PWL that only the
   transient reads; the static benches still see it as DC). ``make nodesets`` then completes at
   the three corners in 65 s and the file is written again.

Rejection across the band at the end codes
   The CI run's ``psrr`` data gave 47 dB at 100 kHz at codes 0 and 1023 (42.7 dB at ff_hot), but
   28 to 29 dB at 280 kHz and 23 to 26 dB at 1 MHz. The gate line hung on the follower MSF, whose
   drain sat on VSS, and the 100 kHz figure rested on CK and CV (previous notes). MSF and CV are
   gone. VGP now sits on the diode MCS (40 unit-sized devices, 8 uA), and its current comes from
   a cascoded NMOS sink (MNK, eight 2/2 um devices, under the 4/1 um cascode MNKC on VG). The
   reference loop sets that sink through an inverting stage whose input is referred to VDD: RC
   keeps its capacitor to VDD and drives MT, a 1/20 um PMOS from VDD (about 1 uA at 1.9 V VSG),
   into the NMOS diode MND, which MNK mirrors eight times. Above the loop bandwidth VGP is
   therefore VDD minus the VSG of MCS at a fixed current. CC is 6 pF (63 um square), which puts
   the loop's crossover near 40 kHz, well below the pole of MCS with the 55 pF of gates (about
   125 kHz). The cell draws 13.1 uA from VDD at tt and ff_hot, IBIAS included.

   The gate line is not the only path. A copy of the ``psrr`` deck at tt, code 0, with VGP forced
   by an ideal source to VDD minus its operating VSG, gives 43.6 dB at 100 kHz, 33.8 dB at
   316 kHz and 24.5 dB at 1 MHz (43.2, 33.5 and 24.5 dB at ss_cold, 43.9, 34.2 and 24.5 dB at
   ff_hot). An ammeter between the out line's cascode and SUM in that deck shows the line
   current moving by 0.69 %/V at 100 kHz, in quadrature and in proportion to frequency. The
   current goes into the gates of the out line's bit switches, which sit at VSS while they are
   on. With those gates driven from a source that follows VDD instead, the same deck gives
   0.025 %/V. The reference switches lose the same share, so the loop returns it only below its
   bandwidth. Note that 40 dB at 300 kHz at the end codes cannot be reached with any gate-line
   driver while the bit switches are driven from VSS. The switches and their level shifters
   are where the rest of the repair has to be made, for example with a low level that follows
   VDD.

   The reference branch also loses current into the ground capacitance of DREF (wire, OTA
   inputs) and through the VBN coupling into the sink, 141 fF worth at tt (an ammeter at each
   side of RC in the deck above). Without CK the loop copies that into the units, and code 0
   falls to 20.3 dB at 100 kHz. CK stays, as 10.5 by 10.5 um (about 160 fF), so that it returns
   that current and, below the loop bandwidth, lets the units follow the switch loss. With the
   slower loop the figure depends on CK less sharply than before, but CK is still a
   cancellation. CK at 9, 9.5, 10, 11 and 11.5 um gives 38.7, 41.2, 43.9, 41.6 and 38.5 dB at
   code 0 at 100 kHz at tt, and at 11 um ss_cold falls to 38.6 dB (38.1 dB at code 1023), so
   the 100 kHz rows hold at every corner only for CK between about 10 and 10.5 um, a window of
   about 15 fF. A change of the OTAs' input capacitance or of the DREF wire moves the optimum
   by as much. From the last runs at
   each corner (``signoff sim signoff/thedra.toml psrr --corner X``, ``gateline`` and
   ``startup`` likewise):

   ==========================  ========  ========  ========
   figure                      tt        ss_cold   ff_hot
   ==========================  ========  ========  ========
   code 0, 10-300 kHz (dB)     34.7      35.2      34.2
   code 0, 100 kHz (dB)        44.3      42.0      43.8
   code 0, 1 MHz (dB)          24.7      24.8      24.6
   code 512, 10-300 kHz (dB)   50.8      50.8      50.6
   code 512, 100 kHz (dB)      64.0      63.7      64.9
   code 512, 1 MHz (dB)        34.8      35.0      34.3
   code 1023, 10-300 kHz (dB)  33.3      33.6      33.1
   code 1023, 100 kHz (dB)     43.0      41.0      42.8
   code 1023, 1 MHz (dB)       24.5      24.3      25.2
   ``pm_bias`` (deg)           76.0      77.6      74.1
   UGB of the loop (kHz)       40.5      41.5      37.9
   ``start_us`` (us)           17.6      18.6      16.4
   ``vgp_settle_us`` (us)      15.3      15.6      15.2
   ==========================  ========  ========  ========

   The band rows at codes 0 and 1023 are therefore missed at every corner and stand in the
   pending list, and the 1 MHz stretch rows are missed at all three codes. Start-up is slower
   than with the follower (3.8 to 4.8 us before), because the loop is about four times slower.
   The assist pulls RC to about 0.7 V, and after its release RC climbs on the small excess of
   the reference current into 6 pF. ``start_us`` is within 20 us at every corner, with 1.4 us
   to spare at ss_cold. The ``outpath`` bench gives the same INL as before (0.017, 0.011 and
   0.090 LSB), and ``model --corner tt --samples 0`` gives trim code 32 and an INL of
   0.009 LSB.

   The planted faults follow the new cell. ``cc_side_slip`` (CC drawn 6.3 um square) gives
   ``pm_bias`` of 7.9, 8.9 and 7.0 degrees at tt, ss_cold and ff_hot with the crossover near
   0.5 MHz, and ``assist_drain_slip`` (MSU's drain on VDD) gives ``start_us`` of 28.99 us at all
   three corners in under 3 minutes a run (``gateline`` and ``startup`` on a copy with the patch
   applied, after ``make netlists``).

   These attempts missed, each run by hand on a copy of the ``psrr`` deck with the cell edited
   in its netlist unless said otherwise:

   - CC at 3 pF, MT at 1/10 um (UGB 102 kHz, 57.8 degrees from ``gateline`` at tt) and CK at
     140 fF gave 40.0 and 39.8 dB at codes 0 and 1023 at 100 kHz and 30.3 dB at 300 kHz at tt
     (``signoff sim signoff/thedra.toml psrr --corner tt``). CK at 8 and 11 um gave 29.4 and
     32.1 dB at 100 kHz, so the figure rested on a cancellation as sharp as before.
   - CC at 6 pF, MT at 1/20 um and CK at 9.5 um gave 41.2, 41.7 and 39.5 dB at code 0 and
     40.5, 40.8 and 39.1 dB at code 1023 at 100 kHz at tt, ss_cold and ff_hot
     (``signoff sim signoff/thedra.toml psrr --corner tt,ss_cold,ff_hot``).
   - A faster loop, CC at 50 um with CK at 10.5 um, gave 37.8 dB at code 0 at 100 kHz at
     ss_cold, and CC at 45 um with CK at 11 um 32.1 dB there.
   - CC at 9 pF (77 um) with MT at 1/15 um and CK at 9.5 um gave 41.7 dB at code 0 at tt,
     0.5 dB above CC at 6 pF with the same CK, for 1960 um2 more MIM.

Switch gates at VSS took the out line's ripple
   The 0.69 %/V of line current that the out line's on switches take into their gates at VSS
   (previous entry) sets a floor that no gate-line driver can lift. Every switch that carries
   current into SUM or the mirror now turns on to VSWL, a level that follows VDD, so the ripple
   on its channel no longer moves charge into its gate: the reference switch SR and the segment
   switch SS sit on VSWL, and each out-line switch of a bit and of the half step is driven by an
   inverter from VDD to VSWL, fed from BB (1/0.6 um devices). The dump line's current is lost
   anyway, so its switches keep a low level of VSS, through inverters of the same size that only
   match the delay. VSWL comes from the bias cell: two 2/2 um PMOS diodes from VDD on a 2 uA
   sink of two VBN copies, with 5 pF of MIM to VDD, so it sits about 2.2 V under VDD (0.84 V at
   tt). The diodes hold it to VDD through about 175 kOhm and the sink's drain has about
   20 MOhm to VSS, so it follows VDD to about 1 % by those figures. A full-scale step turns 511
   switch gates on to it and moves it by 0.13 V, which decays with about 1.5 us; the switches
   stay well on, so no unit current changes (``fullscale`` at tt, VSWL saved in a copy of the
   deck).

   With the slow loop of the previous entry and CK re-sized, this alone gave 46.4 to 48.8 dB at
   codes 0 and 1023 across the band at the three corners (CK 9.5 um), and 41 dB or more for CK
   from 9 to 10.5 um (``signoff sim signoff/thedra.toml psrr --corner C``).

Slow gate-line start moved the end codes
   With the 40 kHz loop, ``fullscale`` gave ``end_error_lsb`` of 0.57 LSB at tt and 1.93 LSB
   at tt, 125 C, against the ``end_linearity`` row of 1 LSB, while ``transfer`` at the same
   codes was unchanged. The bench reads code 128 20 us after the supply ramp, and VGP was still
   settling then: after the start-up assist released, VDD - VGP overshot by 81 mV at 9 us and
   decayed with the loop's time constant of about 4 us (``startup`` at tt with VGP and RC saved
   by hand). The diode on VGP now has 80 unit-sized devices at 16 uA from a sink of sixteen
   copies (MNK, with MNKC doubled), which moves its pole with the 55 pF of gates to about
   250 kHz, and CC is 3 pF, so the loop crosses at 79 kHz with 75 degrees (``gateline``:
   75.1, 76.7 and 73.0 degrees at tt, ss_cold and ff_hot). ``start_us`` falls to 8.1, 9.0 and
   7.5 us, and ``end_error_lsb`` to 0.06 LSB at tt. By its branch currents the bias cell now draws
   about 24 uA (13.1 uA before, 8 uA more in the diode, 2 uA for VSWL, 1 uA for DREF's copy),
   above the 15 uA of the plan's bias budget; the mid-code supply current stays far inside its
   row.
   A loop twice as fast again (CC 2 pF, 24 uA in the diode) gave 117 kHz and 73.7 degrees, but
   38.0 dB at code 0 across the band at tt, because the reference branch's capacitance to VSS
   (next entry) then reached the units over a wider band.

Reference branch capacitance in the loop
   The loop copies into the units whatever current the reference branch loses to capacitance
   to VSS, and at 1 uA even 20 fF is 1.3 %/V at 100 kHz. DREF, the drain voltage that the three
   line OTAs follow, carried their inputs and its wire. It now comes from a copy of the
   reference branch in the bias cell (ten unit-sized devices and a copy of MCR), and the
   reference's own drain REFD, which only the reference switch and MCR touch, is a separate
   port between the array and the bias cell, routed inside the VDD mesh (its wire load is to
   VDD). What remains is the capacitance of the VBP and VBN lines, which CK returns at 54 fF
   (6 um). With the 79 kHz loop, CK at 5.5, 6.0 and 6.5 um gives 41.3, 45.5 and 48.3 dB at
   code 0 across the band at tt, and CK at 6 um gives 45.9 and 44.2 dB at ss_cold and ff_hot
   (``signoff sim signoff/thedra.toml psrr --corner C``). CK is a match of capacitance to
   capacitance, so it holds across the band, but it still tracks the VBP and VBN loads: a
   change of the OTAs' or the amplifier's bias devices must be followed by a ``psrr`` run.

Sink mirror
-----------

Mirror loop latched at zero
   With the mirror OTA's inputs as INP = D2 and INN = D1 the operating point latched at
   CASG = 0 V and D2 = 0 V. The NMOS cascode's source follows its gate, so raising CASG raises D2,
   and that connection is positive feedback. The inputs are now INP = D1 and INN = D2.

D1 above 0.6 V
   A low-voltage cascode input puts D1 at M1's VGS, 0.90 V at ss_cold, and the port list has no
   separate input node. M1 now has a regulated input: M3 runs common-gate from D1 to the gate line
   from a bias made of VBN, M6 feeds it 2 uA and M7 takes 2 uA back out of D1. D1 sits at 0.40 to
   0.51 V over the corners.

Trim steps from 0.22 to 0.79 LSB
   Segment widths scaled from 0.5 to 8 um suffered narrow-width effects. Every segment now uses
   1 um fingers, with the binary weight set by finger count and series count (24, 12 and 6 in
   series), and the trim devices were shortened from 9 um to 8.2 um to bring a step to 0.25 LSB.

Trim sweep on a transient operating point
   Gmin and source stepping failed in the trim sweep, so ngspice fell back to a transient operating
   point in which the 1 GH and 1 F loop break held CASG at 0 V. The block bench injects a voltage at
   the OTA input instead, which stores nothing, and sets rshunt to 1e12 so that every operating
   point converges.

Bias difference reaching D1
   M6 fed 2 uA into M3 and M7 took 2 uA back out of D1, and the difference between the two
   copies reached M1 as input current: about 1.2 LSB of sigma in M. The segment's cascode now
   drives the gate line IN, and the whole segment current passes the common-gate M3 into D1,
   whose gate sits on a bias of its own (six stacked 2/8 um devices). No bias current reaches D1,
   and with 5 seeds at tt the trim sweep gives M(32) from 509.9 to 513.4 units.

Mirror input railed at start-up
   The whole-macro full-scale run at ss_cold stopped at 8.05 us, 3 us after the supply ramp.
   Saving every node showed D1 rising from 0.39 V to 2.95 V at 6.7 us: the segment current came
   on with the bias faster than M6's 2 uA could lift the gate line of M1, M2 and the trim
   segments (it rose at about 0.4 V/us), so M3 turned off and D1 went to the rail. When the gate line reached
   M1's VGS, D1 fell back at 12 V/us and the integration gave up there. The stop at tt, -40 C
   (6.94 us) was the same fall of D1, and a start-up run at ss_cold had stopped at 8.08 us, the
   same time after its ramp (its nodes were not saved). MSC, an
   NMOS from VDD to the gate line with its gate on D1, now clamps D1 a threshold above the gate
   line and lets the excess segment current charge the gate line. In operation D1 sits about
   0.5 V below the gate line and MSC is off: the mirror block bench gives M(32) = 512.19 units
   and trim steps of 0.2515 to 0.2543 LSB at ff_hot with it (512.2 units at tt before it), and the
   full-scale run at ss_cold completes at -40 and 125 C.

Start-up stop at tt in the supply ramp
   With trapezoidal integration the start-up run at tt stopped at 2.89 us, inside the first
   supply ramp, with VDD at 1.91 V and VDDL at 0.69 V. A start-up run at ss_cold with other
   settings had stopped at the same supply levels in its second ramp, and saving every node there
   showed the MSB level shifter's latch flipping from the state it powered up in, as the input
   rose with VDDL and began to turn on the HV pull-down against the cross-coupled PMOS. The
   latch had no defined power-up state and no load on its nodes, so the flip regenerated with no
   time constant, and ngspice found no step (the error names ``ibias`` only because it is the
   first node of the matrix). The level shifters now power up in a defined state and carry their
   wire loads (see Level shifters). The start-up bench runs four power-ups, VDD first and VDDL
   first at codes 512 and 0, and completes at every corner with ``start_us`` of 6.12 us at tt,
   7.36 us at ss_cold and 5.81 us at ff_hot (``signoff sim signoff/thedra.toml startup --corner
   tt``, and likewise at the other two corners, schematic, no mismatch).

Output path
-----------

Comparator repeated its last decision at 1 mV
   The NAND latch loaded the two StrongARM outputs differently depending on the stored state, so
   the side with more capacitance always lost. Two small inverters on each output now give equal
   loads.

Comparator missed 3 mV with unequal source capacitance
   Kickback from the input pair moves the input with the smaller capacitance further. The block
   bench now uses matched sources. In the macro OUTA is driven by the amplifier and VREF carries
   C_int, so the case remains to be run there.

Comparator devices below the rated gate length
   The tail switch M0, the latch NMOS M3 and M4 and the NMOS of the buffers and the SR latch
   were drawn at 0.5 um, under the rated 0.6 um. They are now 0.6 um long with their widths
   scaled by the same factor (M0 5 um, M3 and M4 2.4 um, the others 1.2 um). The cell also
   carries its estimated wiring: 3 fF on each latch node OP and OM, 2 fF on the pair drains
   and the tail, 1.5 fF on the buffer outputs and QB, 4 fF on Q and 3 fF on CLK.
   ``signoff sim signoff/thedra.toml comparator --corner tt,ss_cold,ff_hot`` gives decision
   times of 1.02, 1.07 and 1.12 ns (0.75, 0.78 and 0.83 ns before) and idle currents of 0.12,
   0.08 and 1.48 nA. With these changes and the wire load that the out line's cascode now
   puts on SUM, the model's threshold (``signoff sim signoff/thedra.toml model --corner X
   --samples 0``) moved from +0.63, -0.38 and +0.62 nA to -2.12, -2.13 and -2.88 nA at tt,
   ss_cold and ff_hot, under 0.03 LSB.

Sense switch charge
   The first 4/4 um sense switch injected 6.4 fC on closing and -3.8 fC on opening, dominated by
   the NMOS channel at VREF. A 3/5 um pair brings it to 2.1 fC or less at tt, ss_cold and ff_hot.

Sense switch inside the transimpedance
   With the amplifier's INN on SUM, the sense switch (MSN/MSP) sat in series with Rf, and its
   resistance, which changes with the output current, entered the transfer. The ``outpath``
   bench on that wiring (Rf 73.3 um, run from the bench's deck with the old cell in a scratch
   copy) gave 0.57, 1.45 and 0.42 LSB of end-point INL at tt, ss_cold and ff_hot. The feedback
   cell now senses Kelvin: MKN/MKP take INN from RX while FS is high and carry no DC current,
   and the small pair MTN/MTP (1/1.6 um) moves INN to SUM while the feedback is open. Rf grew to
   77.6 um, 20.0 kOhm at tt. ``signoff sim signoff/thedra.toml outpath --corner tt`` (also
   ss_cold and ff_hot) now gives 0.017, 0.011 and 0.090 LSB and a transimpedance of 20.005,
   21.79 and 18.37 kOhm. SUM now sits the sense switch's drop away from VREF, 56 to
   68 mV at full current over the three corners, and the cascoded lines on SUM take it.
   ``signoff sim signoff/thedra.toml fullscale --corner ss_cold,ff_hot`` gives end errors of
   0.030 and 0.089 LSB at ss_cold (-40 and 125 C) and 0.015 and 0.028 LSB at ff_hot, against
   0.506 and 0.974 at ss_cold before, and the run at tt gives a span of 2.0438 V.

End-code supply rejection lower with the Kelvin sense
   ``signoff sim signoff/thedra.toml psrr --corner tt`` gives 21.8 dB at codes 0 and 1023 with
   the Kelvin sense, against 24.3 and 24.7 dB on the previous cell (the same command on a copy
   of that commit), and 49.4 against 49.5 dB at code 512. The sense switch's resistance falls as
   VDD rises, because FS and FSB swing to VDD, and in series with Rf it had cancelled about a
   quarter of the unit current's supply sensitivity. That estimate (about 400 Ohm/V on 1.1 kOhm at
   51.2 uA) was not separated by a run. The end codes were below 40 dB before and still are.

Output-path bench needed gmin stepping
   The first deck ran the bias cell alone. Its gate-line loop was open, RC and DREF rested at
   the rails, and every operating point went through dynamic gmin stepping, as it still did
   once the loop was closed. The bench now holds the array's 10-unit reference on VGP and DREF,
   as in the macro, and sets nodesets fitted against the supply over the solutions of the three
   corners, so the sweep's operating point converges directly at tt, ss_cold and ff_hot.

Switch charge with the Kelvin switches
   The ``switch_charge`` bench holds SUM and OUTA at VREF, connects C_int, and drives FS through
   its level shifter. It first loaded INN with the whole amplifier, which then ran open loop with
   its output at a rail, and its operating point needed gmin stepping at every corner. A copy of
   the input device MI1 at its closed-loop levels now stands for that load. ``signoff sim
   signoff/thedra.toml switch_charge --corner tt`` (also ss_cold and ff_hot) gives the charge on
   SUM at FS falling and rising as 0.04 and 0.85 fC at tt, -0.65 and 1.96 fC at ss_cold, and
   1.01 and 0.26 fC at ff_hot. The same bench on the previous cell (a scratch copy with INN joined to SUM) gave 1.29 and 1.33, 0.20 and
   1.82, and 2.32 and 0.22 fC, so the 3/5 um sense switch stays as sized and MTN/MTP add little.

Amplifier ringing at fast devices and -40 C
   The amplifier's loop had 94 to 98 degrees of phase margin but only 5 to 8 dB of gain margin,
   from a resonance at 25 to 45 MHz. Both Miller capacitors return to the NMOS cascode source
   FR, so the Miller loop closes through GN alone, and GP follows GN only through the class AB
   pair MA1/MA2 at 2 uA each. That path rings. The start-up bench at ff, 3.6 V, -40 C with slow
   passives, VDD first at code 0, left OUT in a sustained 30 MHz oscillation from 53 us, where
   the VDDL ramp kicks the output stage, to the end of its window (``start_us`` 29 us). On the
   old cell ``signoff sim CONFIG stability --corner ff_cold_wcs``, where CONFIG includes
   ``signoff/thedra.toml`` and adds the crossing corner ``ff_cold_wcs`` (ff, 3.6 V, VDDL
   1.32 V, -40 C, slow passives), gave 6.0, 4.7 and 6.3 dB at codes 0, 1023 and 512. Its
   operating points went through gmin stepping from the 125 C nodesets, and the loop was stable
   where it was linearised.

   The oscillation is a large-signal state of the class AB stage. A hand-run deck of the
   amplifier and feedback alone (an ideal 51.2 uA into SUM with 700 fF there, 10 pF and a DC
   load current at OUT; the deck is not kept in the repository) gave at ff, 3.6 V, -40 C with
   slow passives a gain margin of 7.6 dB with no load, but -11.0 dB with MOP sourcing 300 uA
   more and -14.2 dB at 1 mA, against 16.1 dB when it sinks 1 mA. At tt the same deck gave
   9.7, -2.4 and -1.6 dB. A swing of 0.75 V at 30 MHz into 10 pF draws milliamperes, so each
   peak of the oscillation holds MOP where the loop gain exceeds one at -180 degrees, and the
   static codes, at 70 uA or less in the output devices, never show it.

   An RC damper from GP to VDD, CD of about 360 fF (cap_cmim 15.5 x 15.5 um) in series with RD
   of about 16 kOhm (rppd 1 x 60 um), damps the ring. Its lag at the 2 to 3 MHz crossover took
   about 4 degrees from the margin with C_int on SUM, so CF went from 3.0 to 4.8 pF (56 x 56 um),
   which puts the feedback zero at 1.7 MHz. The hand-run deck at the same point now gives 13.9 dB
   with no load, 11.6, 9.4 and 8.9 dB with MOP sourcing 0.3, 1 and 3 mA, and 17.6 to 28.7 dB
   sinking.

   ``signoff sim build/crossings/crossings.toml startup --corner ff_cold_wcs,ff_cold_bcs
   --samples 0``, on the configuration that ``scripts/crossings.tcl`` writes with the two new
   crossing corners, now gives 0, 1.44, 2.12 and 3.85 us for the four power-ups with slow
   passives, so ``start_us`` is 3.85 us against 29 us, and 2.17 us with fast passives, with no
   gmin stepping in either log. The ``outpath`` bench on the same configuration at both corners
   gives 0.009 LSB of INL, but its operating points go through gmin stepping there, because its
   nodesets are fitted on the supply over the three locked corners.

   ``signoff sim signoff/thedra.toml stability`` (schematic, no mismatch; the run at ff_hot
   with ``temp = -40`` sets ``nodesets_cold = 1``) gives these gain margins in dB:

   =========================  ======  =======  ======  =================
   state                      tt      ss_cold  ff_hot  ff_hot at -40 C
   =========================  ======  =======  ======  =================
   code 0                     18.0    15.2     19.4    16.1
   code 1023                  21.0    22.7     18.1    19.8
   code 512                   22.7    24.4     20.3    21.1
   code 512 with C_int        31.3    38.2     25.7    26.6
   line loops, lowest         34.4    34.8     34.0    32.7
   =========================  ======  =======  ======  =================

   The amplifier's phase margin in normal mode is at least 85.8, 86.5, 84.3 and 85.6 degrees
   there, and with C_int on SUM 59.1, 60.6, 58.1 and 57.0 degrees (60.4 to 60.9 before). The
   crossover lies at 2.2 to 3.2 MHz in normal mode. Note that an extracted amplifier adds
   capacitance at GP, GN and FR, which sets these margins, so the estimated wire loads there
   are included above.

   The bench prints ``gm_LOOP_STATE_db`` for every loop and state from the same two injection
   runs as the phase margin: the gain below one where the unwrapped phase passes -180 degrees
   (or -540 and so on), the smallest if it passes more than once. The runs reach 1 GHz. A loop
   whose phase stays above -180 degrees to 1 GHz prints ``gm_LOOP_STATE_found = 0`` and
   ``gm_LOOP_STATE_top_db``, the gain at 1 GHz below one, in place of ``gm_LOOP_STATE_db``,
   the row figure (``gm_amp_db``) takes that value, and the post-processing says so in the log.
   Every loop in the runs above reached -180 degrees.

Attempts at the amplifier's gain margin
   These ran on the hand-run deck above at ff, 3.6 V, -40 C with fast passives, at the currents
   of codes 0, 1023 and 512, before the wire loads were added. It gave 8.3, 7.9 and 8.5 dB on the
   old cell, about 2 dB above the macro.

   * A series rppd between the Miller capacitors and FR, about 1, 3 and 10 kOhm: 7.2, 6.1 and
     3.0 dB at code 1023. The resistor raises the inner loop's gain above its zero.
   * 100 fF and 300 fF from GN to VSS: -0.2 and -13.6 dB at code 1023.
   * 200 fF and 1 pF between GP and GN: 2.1 and 4.0 dB at code 0.
   * 300 fF from GP to VDD alone: 14.7 to 23.9 dB, with the ring moved to 13 MHz and still
     lightly damped.
   * 500 fF with 10 kOhm from GP to VDD: 27 to 31 dB, but the margin with C_int on SUM fell from
     69.7 to 60.1 degrees in that deck, where the macro had 58.3.
   * 150 fF with 20 kOhm, with the wire loads: 14.2 to 16.6 dB, and 66.0 degrees with C_int
     against 68.9 without the damper. CF at 3.5 and 4.1 pF returned 2.3 and 5.0 degrees.

   The damper as built with CF at 4.8 pF gave 17.6 to 22.8 dB and 69.8 degrees with C_int in
   that deck.

Static runs at fast devices and -40 C through gmin stepping
   The nodesets pick their corner by the supply, so a static run at ff, 3.6 V and -40 C started
   from the 125 C solutions, and every operating point of the stability bench there went
   through gmin stepping (3 min 27 s a run). The rows at that point set ``nodesets_cold = 1``,
   and the bench then reads ``benches/nodesets_ff_cold.spice``, which ``make nodesets_ff_cold``
   writes from the nodesets bench at ff_hot with ``temp = -40``. That bench's supply ramp in the
   state of code 512 stops there at 4.88 us ("timestep too small", node ibias), as the state of
   code 1023 does at ss_cold. At DC the calibration's closed phase differs from code 512 only in
   the nodes that follow CI, so state 512 takes the closed phase's solution with the CI nodes of
   state 511. The stability run at that point then converges directly in 18 s and gives the
   same margins as the stepped run.

Gate lengths under the rating in the output path
   MON and MD1 in the amplifier and MFN, MSN, MKN, MTN, MIN and MRN in the feedback cell were
   0.5 um NMOS. They are 0.6 um now, each with its width grown by the same factor, so that the
   on-resistance of every switch and the ratio of the translinear loop (MON to MD1, 8 to 1) stay
   as before. MSP and MIP grew so that each pair keeps its ratio of channel areas, which
   sets the switch charge on SUM. The wire loads of both cells are estimates at 0.2 fF/um from
   the device count and a wire length, 4 to 30 fF a net. With these changes and the damper:

   ====================================  ====================  ========================  ====================
   row, figure                           tt                    ss_cold                   ff_hot
   ====================================  ====================  ========================  ====================
   settle, us (-40 C / 125 C)            1.02 / 1.19           1.87 / 1.32               0.92 / 1.09
   end_linearity, LSB (-40 C / 125 C)    0.016 / 0.029         0.021 / 0.036             0.011 / 0.022
   startup, us                           3.82                  4.87                      2.55
   startup at -40 C, us                  3.53                  4.87                      2.17
   psrr, dB (codes 512, 0, 1023)         67.1, 47.9, 49.1      65.2, 52.3, 53.5          68.9, 43.0, 43.4
   outpath_inl, LSB                      0.017                 0.012                     0.089
   dnl_carry, LSB, five seeds            -0.195 to -0.014      -0.168 to +0.042 (*)      -0.204 to -0.084
   ready_error, LSB, five seeds          -0.0006 to -0.00005   -0.0003 to -0.00007 (*)   -0.0020 to +0.0005
   dnl_carry, LSB, nominal               +0.013                -0.041                    -0.113
   ====================================  ====================  ========================  ====================

   (*) four of the five seeds, see the next note. The commands were ``signoff sim
   signoff/thedra.toml fullscale``, ``startup --corner tt,ss_cold,ff_hot``, ``psrr outpath
   --corner tt,ss_cold,ff_hot`` and ``calibrate --corner tt,ss_cold,ff_hot`` (schematic leaves,
   extracted sink), and ``transfer --corner tt`` gives ``transfer_inl`` of 0.024 LSB. The
   start-up runs at tt and ss_cold at -40 C go through gmin stepping at their first point, with
   every supply at 0 V, after a singular matrix at node ``xbias.x`` in the bias cell. The
   ``switch_charge`` bench gives 3.25 and 0.02 fC at FS falling and rising at tt, 1.61 and
   1.46 fC at ss_cold, and 4.87 and -1.62 fC at ff_hot, against 2 fC or less before. With MSP at
   6 um instead of 7.2 um the same bench gives 3.2 fC at worst (1.9 at tt), but the calibration
   was not run on that size, so MSP stays at 7.2 um. At 200 fC for an LSB over the integration
   a few fC move the decision by about 0.02 LSB, and the nominal carry is the same as before
   at every corner.

Calibration stopped in the supply ramp at ss_cold, seed 1
   With the resized switches, ``signoff sim signoff/thedra.toml calibrate --corner
   tt,ss_cold,ff_hot`` stopped seed 1 at ss_cold at 3.87 us on "timestep too small", the same
   instant as seed 3 in the note on the bias cell above. FS drives MFN, MSN, MKN and MTP, whose
   gate area grew by about 40 %, and FS is one of the two level shifters that resolve from their
   power-up state at that instant. The other 14 runs completed. The cause is the one recorded
   there and is not mended here, so the ``dnl_carry``, ``ready``, ``ready_error`` and
   ``trim_code`` rows have no figure at ss_cold seed 1 on this revision.

Controller
----------

Unknown-output check that saw unknowns everywhere
   A function returning the negated $isunknown of the outputs gave wrong results under Icarus 13.
   The testbench now compares a reduction XOR of the outputs with 1'bx.

Down-shifter delay measured as negative
   A 3.3 V input ramping over 2 ns crosses the threshold of the VDDL inverter near 0.6 V, well
   before VDD/2. The block bench now drives lshift_down from lshift_up, so the delay is measured
   on a real edge.

Code register unknown before the first clock
   The reset test sampled one clock after reset, so the code register, which had no reset, never
   showed its unknown state. Sampled before the first clock edge, with RST_N falling from an
   unknown level as at power-up, every switch output was unknown (20 of the 21 outputs' bits
   over two samples). In reset the code now passes straight to the switches, and the register
   keeps loading CODE for the moment RST_N rises. The untrimmed macro therefore follows CODE
   without a clock edge, and ``fullscale``, which runs untrimmed, times settling from the CODE
   edge.

Controller bench crash in Icarus
   The first ``ctrl_bench`` stopped at time 0 with ``free(): invalid pointer`` in vvp. A
   function that chose its message string with the conditional operator crashes Icarus 13. It
   now picks the string with an if statement.

Level shifters
--------------

Latch with no power-up state
   While VDD ramped with VDDL low, both HV pull-downs of ``lshift_up`` were off and the
   cross-coupled PMOS pair could come up in either state. When VDDL then rose with IN high, M3
   flipped the latch slowly, and with no capacitance on the latch nodes the whole-macro start-up
   stopped in that flip. A 4 by 4 um MIM capacitor from latch_bar to VDD (CU) and another from
   latch to VSS (CD) now bring the latch up as for IN low (OUT low, OUTB high). The inner nodes
   carry their estimated wire loads (2 to 5 fF of cparasitic), and ``lshift_down`` gets the same
   on its inner node and output. A 1 ms VDD ramp with VDDL at 0 V, run with plain ngspice on a
   copy of the block bench's ff_hot deck without mismatch, brings up the same state.

Output inverter conducting while VDDL is low
   With CU and CD alone the low latch node floated while VDDL was low, because both pull-downs
   were off. Coupling through the devices on VDD lifted it to 0.82 V at tt, and the output
   inverter on it drew 25.8 uA from VDD with VDDL at 0 V (68 uA at ff_hot). Two weak
   cross-coupled NMOS pull-downs (M11 and M12, 0.5/1 um) now hold the low side at VSS. Each is
   off on the side that its input pulls down, so M3 and M4 still fight only the PMOS loads.

Pull-downs below the rated gate length
   The pull-downs M3 and M4 and the output inverters were drawn at 0.45 um, under the rated
   0.6 um (NMOS) and 0.5 um (PMOS) of sg13_hv. At 0.6 um with the same 4 um width the latch
   leaves its power-up state later in the VDDL ramp, because the pull-downs lose against the
   0.5/1 um loads until their gates are further above threshold. A scratch deck at ss and
   -40 C (VDD ramped first, then VDDL over 10 us with IN tied to VDDL, 50 fF on OUT) gave the
   VDDL at which OUT crosses VDD/2:

   ==========================  ============  ==========
   pull-down M3, M4            load M5, M6   VDDL (V)
   ==========================  ============  ==========
   4/0.45 um (previous cell)   0.5/1 um      0.889
   4/0.6 um                    0.5/1 um      0.933
   8/0.6 um, 4 fingers         0.5/1 um      0.859
   8/0.6 um, 4 fingers         0.5/2 um      0.810
   12/0.6 um, 4 fingers        0.5/2 um      0.810
   16/0.6 um, 4 fingers        0.5/4 um      0.765
   ==========================  ============  ==========

   The cell now has 8/0.6 um pull-downs in four fingers and 0.5/2 um loads, which flip earlier
   in the ramp than the previous cell. Wider pull-downs gain little once the loads are 2 um
   long, and 4 um loads would slow the rising edge further. The output inverters are 4/0.5 um
   (PMOS) and 2.5/0.6 um (NMOS), and ``lshift_down`` has a 2/0.5 um PMOS and a 1.2/0.6 um
   NMOS at its input. The weaker loads add about 2 ns to the up shifter's worst edge.

The block bench ``lshift`` powers one pair of shifters VDD first and another VDDL first, both
with IN high when the second supply arrives, and measures the VDDL at which the first pair
leaves its power-up state (``flip_vddl_v``). Its figures (``signoff sim signoff/thedra.toml
lshift --corner tt,ss_cold,ff_hot``, schematic) are given below, with the previous cell's flip
level from the same bench in parentheses. In both orders OUT settles high once both supplies
are up.

=====================================  ==============  ==============  ==============
figure                                 tt              ss_cold         ff_hot
=====================================  ==============  ==============  ==============
OUT, OUTB with VDDL at 0 V (V)         0, 3.3          0, 3.0          0, 3.6
VDD current with VDDL at 0 V (nA)      0.001           < 0.001         0.86
VDDL at the flip (V)                   0.761 (0.846)   0.820 (0.897)   0.667 (0.771)
idle current, both supplies up (nA)    0.086           0.0034          19.5
up delay, worst edge (ns)              5.43            5.92            5.63
down delay, worst edge (ns)            1.03            1.54            0.91
=====================================  ==============  ==============  ==============

Macro
-----

Start-up figure that a dead output passed
   ``start_us`` timed OUT against its own final value, so an output stuck at a rail settled at
   once and passed. Each power-up is now timed until OUT stays within 1 LSB of
   VREF + (c - 512) LSB. The LSB comes from the settled codes 512 and 0 of the same run and must
   lie between 1.69 and 2.36 mV (the rppd sheet range and temperature coefficients with 5 % on
   the unit current). Outside that range every power-up gets its whole window of 29 us, which
   fails the 20 us row. The planted fault ``assist_drain_slip`` holds VGP at VDD, leaves OUT
   within 5 mV of VREF at both codes, and gives 28.99 us at every corner.

Carry read before the out line had settled
   Every calibrated seed gave a negative carry (-0.29 to -0.09 LSB at tt), and the nominal run
   -0.11 LSB at trim code 32. Operating points of the whole macro at trim code 32 (codes 0, 511,
   512 and 1023, with the half step on and off) gave a carry of +0.016 LSB, a half step of exactly
   0.125 LSB and a mirror gain of 512.02 units, as the trim sweep does, so the calibration itself
   was centred. The transient showed why: going from code 511 to 512 the out line's current steps
   from the dummy unit to 512 units, and its cascode loop (about 60 kHz) leaves a tail with a time
   constant of about 2.3 us. The bench read code 512 after 5.5 us, 0.13 LSB short of its final
   value. Code 512 is now held for 14 us, and the nominal carry is +0.014, -0.040 and -0.113 LSB at
   tt, ss_cold and ff_hot (``signoff sim signoff/thedra.toml calibrate --corner X --samples 0``).
   The figure at ff_hot is the SAR's truncation, not an offset: M(32) is 512.14 units there,
   0.015 above the 512.125 threshold, so the SAR keeps code 31. A 5 nm finger of M2 moves M by
   0.3 units, and M2 at 84.0 um gave M(33) from 511.90 to 512.08 over the corners, so ss_cold
   would land at -0.10 instead. M2 stays at 84.05 um.

Output amplifier supply rejection
   The first whole-macro AC run gave 34.5 dB at code 512 against the 40 dB row. VREF was clean and
   SUM moved with OUT, so the error is the amplifier's own input-referred supply sensitivity.
   Both Miller capacitors returned to the PMOS cascode source TR, and TR follows VDD, so about
   0.6 uA/V of supply ripple reached the high-impedance node GP at 100 kHz. The capacitor for GP now
   returns to the NMOS cascode source as well, and the block bench ``outamp_psrr`` gives about
   49 dB at code 512.

Amplifier margin with C_int on SUM
   The first stability run with C_int joined to SUM gave 46.6 degrees against 55. The 4 pF on the
   inverting input with the 20 kOhm feedback resistor adds a pole near 2 MHz, inside the loop's
   bandwidth. The feedback capacitor, first 150 fF to cancel only the SUM parasitic, went to 1 pF,
   which gave 50.5 degrees at tt: its zero at 8 MHz sat too far above the 1.5 MHz crossover. At
   3 pF the zero is at 2.7 MHz and the stability bench gives 58.1 degrees at tt (run
   ``signoff sim signoff/thedra.toml stability --corner tt``, schematic); the margin with the
   feedback closed in normal mode went from 95.7 to 96.4 degrees.

Time step too small in the macro transients
   With Gear integration the start-up transient first stopped at ss_cold with "timestep too
   small" while the bias started, and the settings went to trapezoidal integration with reltol
   1e-4. The full-scale transient at tt, -40 C then stopped at 6.94 us with "trouble with node
   ibias", as the mirror input D1 fell from 3.0 V to its operating point when the segment current
   arrived after the bias start-up. ``ibias`` is the first node of the matrix, and a rerun with
   ``itl4=100`` stopped at the same instant, so the Newton iterations were not short of steps: no
   step, down to 2.5e-20 s, gave a solution there. Other settings then stopped the calibration at
   tt, seed 5 (24.8 us, the forced step to code 512) and the start-up at ss_cold (43.19 us, where
   the MSB level shifter's latch flips as VDDL rises through 0.69 V in the second supply ramp).
   At the last accepted points of these runs no node moved faster than 7 V/us, and no circuit
   fault was found behind the stops. The three runs were repeated from their decks with these
   settings (reltol 1e-4 throughout; "-" was not run):

   ============================  ===========  ===========  ===========
   setting                       cal tt s5    fs tt -40C   start ss
   ============================  ===========  ===========  ===========
   trapezoidal                   completes    stops        completes
   trapezoidal, cshunt 1e-17     completes    stops        completes
   trapezoidal, rshunt 1e12      \-           stops        \-
   xmu 0.4                       stops        completes    stops
   xmu 0.4, cshunt 1e-17         completes    completes    stops
   xmu 0.45                      completes    completes    stops
   xmu 0.45, cshunt 1e-16        \-           \-           stops
   Gear                          completes    completes    stops
   Gear, cshunt 1e-16            completes    completes    completes
   ============================  ===========  ===========  ===========

   Gear with reltol 1e-3 also completed the start-up run, but its 1.6 mV tolerance at mid
   supply is near one LSB. Gear with ``cshunt=1e-16`` then stopped the full-scale run at ss_cold
   at 8.05 us, which showed the cause in the circuit (next note), and it made the calibration at
   ss_cold too slow: 41 us of 90 us in 10 minutes. On the first 29 us of that run Gear alone took
   246 s and trapezoidal integration 208 s. With the mirror's start-up clamp in place, plain
   trapezoidal integration with reltol 1e-4 completes the full-scale run at tt (27, -40 and
   125 C), the start-up at ss_cold and the calibration at ss_cold, and the sign-off settings are
   back to it.

Operating points and transients too slow for the sign-off
   A calibration run at ss_cold took 19 minutes with six runs at once, the stability bench at
   ss_cold over 30 minutes, and a whole CI run 54 minutes. With ``rusage`` on the first 20 us of
   the ss_cold calibration deck, 149 of its 194 s went into factoring the matrix (Sparse 1.3,
   23 ms a factorization). The KLU solver takes the same 2128 time points in 31 s, and a whole
   calibration at ss_cold in 2 min 39 s when run alone; the options carry ``klu``. Every
   operating point of the static benches then still went through dynamic gmin stepping, and at
   ss_cold nodesets taken from tt led Newton to NaN. The ``nodesets`` bench now ramps the supply
   in each static state (codes 512, 0 and 1023, and 512 with C_int on SUM) at the three corners,
   and ``make nodesets`` writes ``benches/nodesets.spice``, which picks each node's value by the
   supply and the state. The psrr, gateline and stability benches converge directly at the
   three corners (``signoff sim signoff/thedra.toml stability`` in 19 s for all three corners,
   no gmin stepping in any log). The file must be written again after a circuit change.

Nodesets on the extracted sink
   Once the sink was simulated from its layout, the macro benches and the trim sweep stopped
   while reading the deck, with a nodeset syntax error on ``xsink.xota_c1.1``. That node lies
   inside the MIM subcircuit of the schematic, and the extracted netlist numbers its devices
   afresh (the capacitor becomes ``x62``), so the node no longer exists and ngspice refuses the
   line. Both nodeset writers now skip the inner nodes of the sink's devices, and the line is
   gone from ``benches/nodesets.spice`` and ``benches/blocks/loop_mirror_nodesets.spice``. The
   sink's own gain bench first had an ammeter between its ideal input current and IN. The
   nodeset on the node between them has no matrix element under KLU and aborted the operating
   point, so the ammeter was dropped, because the ideal source already gives the input current.

Trim codes spread wider after the repairs
   The CI run after the repairs gave trim codes from 23 to 44 over the five seeds at the three
   corners (30 to 35 before), with the same seed near the same code at every corner, and the
   carry after calibration from -0.170 to +0.092 LSB. The largest trim step grew from 0.268 to
   0.309 LSB. Both stay inside their rows (4 to 59, at most 0.35 LSB). The array and the sink
   netlists gained devices and the sink was extracted again, so the fixed seeds probably draw
   other values for the same devices; the cause was not traced further.

Sign-off run time after the repairs
   The first CI run of the repaired macro took 39.7 min and 196 core-minutes (``/usr/bin/time``
   around ``.ci/run``), against 26.6 min before, and the run after the fault below was aimed
   at one run took 34.6 min and 211 core-minutes, with its longest run (``startup_ff_cold``)
   at 1809 s. Both miss the aims of 30 minutes, 200 core-minutes and 10 minutes a run. A calibration run at tt alone takes 292 s
   (about 2.5 min before), and the macro transients run three to five times longer inside the
   sign-off run than alone. Three calibration runs at tt side by side, one without ``uic``, one
   with the level shifters and one with the amplifier of the revision before the repairs, took
   242, 255 and 261 s, so no single change is the cost. The
   planted fault ``assist_drain_slip``, which had rerun ``startup`` at every corner (769 s for
   the fault phase), now aims at ``startup_ff_cold``, the one start-up run at fast devices and
   -40 C, which its dead gate line fails as it fails every corner.

Model and transfer
------------------

Transfer operating points at codes between the static states
   The nodesets of the static benches were written for codes 0, 512 and 1023 only, chosen by
   one parameter for all lower bits. With the bits set one at a time, ``signoff sim
   signoff/thedra.toml transfer --corner tt`` on a copy with that nodeset file solved code 0
   and failed the operating point at the other 15 codes, because every bit's switch and line
   nodes started from the wrong state. The nodeset writer now adds a supply ramp at code 511,
   gives each node of one bit the state of its own bit, and interpolates every other node on
   the lower nine bits between codes 0 and 511 or 512 and 1023. The same run then solves all
   16 codes directly in 24 s.

Parameter names read through a case statement
   The model's parameter loader first matched each name in a case statement on strings. Icarus
   Verilog 13 compared the names there by width, so names of other lengths fell through to the
   error branch. The names now go through an if chain, which compares the strings themselves.

Unit currents at ss_cold from a stepped operating point
   The first units deck of the model bench set nodesets on the bias cell only, and its operating
   point went through dynamic gmin stepping. At ss_cold it landed on a unit current of 118.6 nA
   and a half step of 0.263 unit, where the macro runs at about 100 nA and 0.126 unit, so the
   model calibrated to trim 33 with a carry of +0.21 LSB while the transistors gave trim 32. The
   deck now sets a nodeset on every stack's middle node and on the half step's chain, and
   fails rather than steps gmin. ``signoff sim signoff/thedra.toml model --corner ss_cold
   --samples 0`` then gives 99.7 nA, 0.126 unit, trim 32 and a carry of -0.035 LSB (the
   transistors' ``calibrate`` gives trim 32 and -0.040), and the bench's time at tt fell from
   47 s to 17 s.

Model bench stopped before its first run
   ``signoff sim signoff/thedra.toml model --corner tt --samples 0`` exited with 1 within a
   second, with "can't find package linearity" in its command log. ``scripts/figures.tcl``
   requires the linearity package, which the transfer bench added, and ``scripts/model_run.tcl``
   read the figures before the linearity file. It now reads linearity first, and the same run
   completes in 36 s with an INL of 0.009 LSB and trim code 32 on nominal devices.

Parameter file with a repeated line
   The model's loader counted the values it read, so a file with one line repeated in place of a
   missing one loaded and left the missing value at its nominal. Every unit, gain and named
   value is now marked as read, and a second line for it stops the model.

Time constant from a tail still moving
   ``model::step_figures`` times settling against the output at the end of each 10 us window. A
   tail still moving late in the window gave a time constant that was too short instead of an
   error. OUT must now be within 1 LSB in the first half of the window.

Comparator threshold on an unloaded summing node
   The first ``comparator_offset`` deck had only the feedback network and C_int on SUM, and the
   decision flipped at +12.1 nA into SUM at tt (the model bench at tt). At the strobe the
   StrongARM's input devices kick VREF down by about 250 mV and OUTA by about 170 mV, and the
   decision is set by how the two recover. VREF reaches SUM through C_int, so the capacitance at
   SUM changes that race, and 0.3, 0.6 and 1 pF added on SUM in runs by hand moved the flip to
   -3.9, -7.6 and -11.1 nA. In the macro at tt (a copy of the ``calibrate`` deck, stopped at 44
   us) the first trial decided low with OUTA 27.6 mV below VREF, where the unloaded deck decides
   high. The deck now carries the out line's cascode and the sink at code 512 on SUM, with an
   ammeter on each to give their residual. The flip is now +0.63 and -0.38 nA at tt and ss_cold
   (``signoff sim signoff/thedra.toml model --corner tt --samples 0``, likewise ss_cold) and +0.62
   nA at ff_hot (the same deck run by hand at that corner), below 0.01 LSB. Note that any change
   to the capacitance at SUM moves this threshold, so rerun the model bench after it.

Model's units deck off its solution after the bias change
   After the supply-rejection change to the bias cell, the units deck at ss_cold converged
   without gmin stepping to a point with the segment's current at -9.2 uA, and the model bench
   stopped on it (``signoff sim signoff/thedra.toml model --corner ss_cold --samples 0``). Its
   bias nodesets were straight lines in the supply over six nodes, and the cell's new inner
   nodes had none. The units deck, the output path bench and the step bench now set every node
   of the bias cell from the static benches' nodesets, quadratic through the three corners. The
   same run then gives a segment current of 51.16 uA and trim 32, and the step bench at ss_cold
   no longer reports a singular matrix at the bias cell's sink node or steps gmin.

Calibration stopped in the supply ramp at ss_cold, seed 3
   The CI run after the supply-rejection change stopped one of its 15 calibration runs
   (ss_cold, seed 3) at 3.87 us, with VDD at 2.3 V, on "timestep too small" at node ``ibias``.
   At that instant the level shifters of T5 and FS, whose reset level is high, resolve from
   their low power-up state, because at ss and -40 C their input devices only win at a VDDL of
   0.84 V. Newton then failed to converge at the IBIAS pin, which at the source of the bias
   cascode sees only the 1 pF of its load, and any small change to the circuit or the time step
   let the same run through. The bias cell now has 0.5 pF of MIM on IBIAS beside the pin's own
   load, and ``signoff sim signoff/thedra.toml calibrate --corner ss_cold --samples 5`` completes
   all five seeds with the carry from -0.168 to +0.042 LSB. The pin capacitance moves the
   end-code rejection at 100 kHz (``psrr`` bench) to 47.5, 52.2 and 42.7 dB at code 0 and 49.9,
   54.5 and 43.8 dB at code 1023 at tt, ss_cold and ff_hot, and ``pm_bias`` stays at 68.3, 70.2
   and 66.0 degrees.

   The capacitor moved the failure rather than curing its cause. With it, ``make nodesets``
   stopped at ss_cold in the state of code 1023 at 6.8 us, after the ramp, again with
   "trouble with node ``ibias``". The next note traces that stop to the extracted sink. The
   late flip of T5 and FS is not part of it, because that ramp holds VDDL at its final level
   from the start. With the pull-downs at the rated length the shifters now flip at 0.82 V of
   VDDL at ss_cold in the ``lshift`` bench (0.90 V before), and ``startup`` and ``calibrate
   --samples 5`` complete at ss_cold (see the note on the rated gate lengths in the macro).

Nodeset ramp stopped by the extracted sink at ss_cold
   ``signoff sim signoff/thedra.toml nodesets --corner ss_cold`` stopped at 6.809 us in the
   state of code 1023. The run's deck, run by hand with ``set ngdebug``, reports "node ibias
   is nan" at every retry down to a step of 6e-20 s, and so does the same deck with Sparse 1.3
   in place of KLU. The Newton solution is therefore NaN, and ``ibias`` is named only because
   it is the first node checked. Some device evaluation returns NaN. Which one was not found.

   The stop falls in the sink's release from its railed start (the figures in this paragraph
   come from that deck, on the previous cells). Through the ramp no current
   reaches IN, D2 floats up to 0.54 V on leakage from SUM while D1 sits at 0.09 V, and the
   mirror OTA holds CASG at 0 V. The segment current only arrives 1 us after the ramp, once
   the segment line's cascode gate has slewed down from where the ramp left it, and IN then
   rises to 0.9 V in about 0.5 us. M9 conducts only after CASG has slewed about 1.1 V at
   2.2 V/us, so the MSB current steps onto SUM and the output amplifier slews. In the state of
   code 1023 its folding node YL snaps back at 40 to 56 V/us at the stop. The outcome hung on
   the time step: with a maximum step of 40, 45, 50 or 55 ns the deck stopped at 6.81 us,
   with 20, 35, 60, 70 or 100 ns it completed.

   With the cells of this revision and the ramps started from 0 V (next note), the same corner
   stopped in the states 512 and 511 at 6.62 us instead, where no node moved faster than
   8.2 V/us. The only nodes in motion were CASG, still slewing, and the inner nodes of the trim
   stacks, and six devices of the 24-device stack of T0 sat at a drain-source voltage under
   0.1 uV. That state's deck was then run by hand at maximum steps from 20 to 70 ns with the
   sink's netlist changed in a scratch copy:

   ======================================================================  ==============
   sink netlist in the state 512 deck, ss_cold                             runs stopped
   ======================================================================  ==============
   extracted, as signed off                                                5 of 8
   schematic                                                               0 of 8
   extracted without its 801 coupling capacitors                           0 of 4
   extracted without the 216 couplings of trim stack inner nodes           0 of 4
   extracted with those couplings moved to VSS, as by a shield             0 of 8
   extracted without the 44 couplings between inner nodes of two stacks    1 of 4
   extracted without the 54 couplings of inner nodes to IN                 1 of 4
   extracted with ``pre_layout=1`` on every device                         1 of 4
   extracted with a 0.5/8 um bleed NMOS on VBN from D2 to VSS              1 of 1
   ======================================================================  ==============

   The eight steps were 20, 30, 40, 45, 50, 55, 60 and 70 ns, and the four were 40, 55, 60 and
   70 ns, where the signed-off netlist stops. The hazard therefore comes with the drawn sink's
   wiring. The
   inner straps of the trim stacks couple to each other (up to 14.5 fF between trim1_5 and
   trim2_2) and to IN, so the fast rise of IN kicks nodes that the stacks, still in weak
   inversion, barely hold. The schematic has the same devices and railed start and never
   stopped.

   The bleed on D2 closes the mirror loop from power-up. In the state of code 1023 on the
   previous cells it held CASG at 0.66 V through the ramp, and the dip of SUM fell from 0.26 to
   0.12 V and the fastest slew of YL from 40 to 56 V/us to 0.4 V/us. It did not remove the
   stop in the state 512 deck, and its current (about 1/16 of the VBN reference by its size)
   would add to M. A weak pull-up on CASG
   (0.5/8 um PMOS on VBP) was also tried and left CASG at 0.008 V, because the OTA sinks its
   full current while D2 sits above D1.

   Proposed change for the sink, which is not made here because its layout is being drawn
   again: shield the trim stacks' inner straps from each other and from IN with VSS, which
   the run with those couplings moved to VSS stands for. The bleed on D2 can be added in
   the same pass to remove the railed start, with M2 narrowed by about 0.1 um for its current.
   Until then ``make nodesets`` stops at ss_cold, and ``benches/nodesets.spice`` is still the
   file written before the filter on IBIAS. The static benches converge from it at the three
   corners with the cells of this revision (see the note on the rated gate lengths).

Nodeset ramps began from a stepped operating point
   Every state of the ``nodesets`` bench first solved an operating point with VDD at 0 V. The
   bias cell's node X and the level shifters' latch nodes then float, the matrix is singular,
   and every log showed dynamic gmin stepping. At ss_cold, in the state cal, gmin and source
   stepping both failed once the cells of this revision were in, and ngspice fell back to a
   transient operating point. The ramps now start from 0 V on every node (``uic``), as at
   power-up, and no log of ``signoff sim -j 2 signoff/thedra.toml nodesets`` shows stepping.
   Note that the ``startup`` and ``calibrate`` decks begin the same way, and their logs show
   the same stepping at 0 s (at ss_cold the startup log shows dynamic and true gmin and source
   stepping failing before the transient operating point). The ``startup``, ``calibrate`` and
   ``fullscale`` decks now start from 0 V on every node as well.

Shields between the trim stacks, and the ramp that still stops
   The sink's layout now runs a VSS trunk beside each middle-node trunk of the trim stacks (t1m
   to t5m), tied at every substrate tie it crosses. The largest coupling between two stacks in
   the extracted netlist fell from 14.5 fF to 0.3 fF, DRC and LVS pass, the cell is 117.7 um
   wide (114.0 um before), and ``sink_gain`` stays at 512.02, 511.96 and 512.14 units.

   With the cells of all the repairs together (rated shifters, the amplifier's damper, the
   switch drivers, the faster gate line) ``make nodesets`` still stopped, at ss_cold in the
   state of code 1023 at 7.16 us, while the mirror loop left its railed start and OUT slewed
   towards code 1023. The same deck completed with the schematic sink, with every coupling of
   the extracted sink moved to VSS, and also with only the couplings of the trim nodes or only
   the others moved, so no single coupling is the cause. Loading the state's code 3 us after
   the ramp moved the stop to that code step at tt and ff_hot (8.2 to 8.3 us), and loading it
   over 0.5 us stopped all three corners while the level shifters flipped. With the shifters of
   the previous revision that step completed at tt, and at ff_hot once the amplifier of the
   previous revision was in as well. The stop therefore follows fast regenerative events in
   several cells, and no device was found that returns the NaN.

   The ``nodesets`` bench now ramps the supply over 20 us, and every state completes at the
   three corners (``make nodesets``, 4.1 min, no stepping in any log), so
   ``benches/nodesets.spice`` and ``benches/bias_nodesets.spice`` are written from this
   revision. At fast devices and -40 C the 20 us ramp still stops in the state of code 0 at
   10.06 us, and with the shifters' latch pull-ups at 0.5/1 um or their pull-downs at 4/0.6 um
   it stops there at 4.72 us, although both variants complete the three corners. So ``make
   nodesets_ff_cold`` stops, and ``benches/nodesets_ff_cold.spice`` is the file written before
   the switch drivers and the faster gate line. The cause is not mended, and the hazard is
   open: a power-up at code 1023 in 5 us at ss_cold stops ngspice, as does the ramp at fast
   devices and -40 C. It stands in ``signoff/pending``.

Rated gate lengths and wire loads in the macro
   The level shifters and the comparator moved to the rated gate lengths (see Level shifters
   and Output path), and the comparator, ``ota_n`` and ``casc_p`` gained their estimated wire
   loads. In ``ota_n`` these are 5 fF on the output, which runs about 40 um to the cascode's
   gate, 2 fF on each folding node, 2.5 fF on the mirror node and 1.5 fF on the tail and the
   cascode biases. In ``casc_p`` they are 5 fF on D, the route to SUM, the sink input or VSS,
   1.5 fF on the line strap and 1 fF or less on the gate and the dummy's middle node. The cell
   has no VSS pin, so its loads return to VDD as those of the array do. The static benches
   converge from the committed nodesets with no gmin or source stepping in any log. The rows
   that these changes can move gave (schematic leaves, extracted sink, the values before in
   parentheses):

   ==========================  ======================  ======================  ======================
   row                         tt                      ss_cold                 ff_hot
   ==========================  ======================  ======================  ======================
   dnl_carry, 5 seeds (LSB)    -0.077 to +0.089        -0.074 to +0.081        -0.098 to +0.090
                               (-0.077 to +0.089)      (-0.168 to +0.042)      (-0.162 to +0.049)
   trim_code, 5 seeds          31 to 34 (31 to 34)     31 to 35 (30 to 35)     30 to 33 (30 to 33)
   ready_error, 5 seeds (LSB)  -0.0003 to +0.0001      -0.0001 to +0.0004      -0.0007 to +0.0006
   ready (cycles)              61.5                    61.5                    61.5
   startup (us)                3.78 (3.78)             4.82 (4.82)             2.52 (2.51)
   settle, -40 / 125 C (us)    1.66 / 1.14             1.88 / 0.98             0.87 / 1.06
                               (1.62 / 1.10)           (1.85 / 0.98)           (0.86 / 1.04)
   pm_out, pm_dump (deg)       88.2, 89.4              88.5, 89.4              87.8, 89.3
   pm_segment (deg)            89.6                    89.7                    89.5
   psrr_code0 (dB)             47.3 (47.5)             51.8 (52.2)             42.6 (42.7)
   psrr_code1023 (dB)          49.8 (49.9)             54.3 (54.5)             43.8 (43.8)
   ==========================  ======================  ======================  ======================

   The figures come from ``signoff sim -j 2 signoff/thedra.toml calibrate --corner X --samples
   5``, ``startup``, ``fullscale``, ``stability`` and ``psrr`` at each corner. ``transfer_inl``
   is 0.025 LSB at tt, ``pm_bias`` 68.3, 70.2 and 66.0 degrees, and ``pm_amp_cal`` 60.4 to
   60.9 degrees. ``mirror_trim --samples 5`` gives trim steps from 0.2554 to 0.2682 LSB
   (largest) and from 0.2085 to 0.2456 LSB (smallest) over the three corners. The ``model``
   rows with their mismatch seeds, the ``outpath`` and ``switch_charge`` benches and ``make
   crossings`` were not run again.
