THEDRA operating points for nodesets, from a supply ramp in each static state

.include static.spice

* ramp over supply_ramp (20 us, static.spice): in 5 us the power-up at code 1023 stops ngspice at
* ss_cold (design notes)
vdd vdd 0 pwl 0 0 {supply_ramp} {vdd}

.control
* Ramp the supply in each state the static benches use, let the gate line and the loops
* settle, and write every node; scripts/nodesets.tcl merges the corners into nodesets.spice.
* States: 512 normal, 0 and 1023 normal, 512 with C_int on SUM, 511 normal.
set states = ( 1 2 3 4 5 )
foreach state $states
  if $state = 1
    set name = 512
    alterparam msb_on = 1
    alterparam bits_on = 0
    alterparam ci_on = 0
  end
  if $state = 2
    set name = 0
    alterparam msb_on = 0
    alterparam bits_on = 0
    alterparam ci_on = 0
  end
  if $state = 3
    set name = 1023
    alterparam msb_on = 1
    alterparam bits_on = 1
    alterparam ci_on = 0
  end
  if $state = 4
    set name = cal
    alterparam msb_on = 1
    alterparam bits_on = 0
    alterparam ci_on = 1
  end
  if $state = 5
    set name = 511
    alterparam msb_on = 0
    alterparam bits_on = 1
    alterparam ci_on = 0
  end
  reset
  echo "nodesets: supply ramp in state $name"
  save v(out)
  * Start from every node at 0 V, as at power-up. An operating point with VDD at 0 V has
  * floating latch and bias nodes and needs gmin stepping.
  tran 20n 60u 0 50n uic
  wrnodev nodes_{$name}.txt
  destroy all
end
echo "nodes_written = 5"
.endc
.end
