THEDRA output at 16 codes with the logic held still

.include static.spice
.include nodesets.spice

vdd vdd 0 {vdd}

* Fail an operating point that Newton does not find directly from the nodesets, rather than
* fall back on gmin or source stepping, which take minutes on this macro.
.options gminsteps=0 srcsteps=0

.control
* Turn off the transient operating point as well (a zero step), because its end state need
* not be a DC solution.
optran 1 0 0 0 10u 0

set codes = ( 0 1 2 64 255 256 384 510 511 512 513 640 767 768 1022 1023 )
unset appendwrite
foreach code $codes
  * set the bits of the code one by one
  let rest = $code
  let bit = 0
  while bit < 9
    let level = rest - 2 * floor(rest / 2)
    alterparam b{$&bit}_on = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  alterparam msb_on = $&rest

  * solve; a failed point leaves no v(out), so its row is missing from the table
  reset
  destroy all
  op
  let code_number = $code
  let volts = v(out)
  setscale code_number
  wrdata transfer.txt volts
  set appendwrite
  echo "out_code$code = $&volts"
end
.endc
.end
