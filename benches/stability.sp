THEDRA loop gains: output amplifier and active cascodes

.include static.spice

* The nodesets pick their corner by the supply alone, so fast devices at -40 C (nodesets_cold = 1)
* take their own file, written from the nodesets bench at that point. The sign-off sets the
* choice in braces, which .if does not read, so it is copied into a plain parameter first.
.param nodesets_cold=0
.param nodesets_file={nodesets_cold}
.if (nodesets_file == 1)
.include nodesets_ff_cold.spice
.else
.include nodesets.spice
.endif

vdd vdd 0 {vdd}

.control
* 1: code 0, 2: code 1023, 3: code 512 with C_int on SUM, 4: code 512 in normal mode, where the
* class AB stage carries no output current. Each state runs only the loops that its rows hold:
* every loop at its lowest current (code 0), the amplifier and the out line at full scale, and
* the amplifier alone in the other two. The gate line has a bench of its own (gateline.sp).
* The runs reach 1 GHz so that the phase of every loop passes -180 degrees within them, and
* the gain margin comes from the same two runs as the phase margin.
set codes = ( 1 2 3 4 )
foreach code $codes
  if $code = 1
    alterparam msb_on = 0
    alterparam bits_on = 0
    alterparam ci_on = 0
    set loops = ( amp outg dmpg segg mirg )
  end
  if $code = 2
    alterparam msb_on = 1
    alterparam bits_on = 1
    alterparam ci_on = 0
    set loops = ( amp outg )
  end
  if $code = 3
    alterparam msb_on = 1
    alterparam bits_on = 0
    alterparam ci_on = 1
    set loops = ( amp )
  end
  if $code = 4
    alterparam msb_on = 1
    alterparam bits_on = 0
    alterparam ci_on = 0
    set loops = ( amp )
  end
  reset
  foreach loop $loops
    * voltage run
    alter vz_$loop acmag = 1
    alter iz_$loop acmag = 0
    ac dec 20 1 1g
    let ret_re = real(v({$loop}_d))
    let ret_im = imag(v({$loop}_d))
    let fwd_re = real(v({$loop}_l))
    let fwd_im = imag(v({$loop}_l))
    wrdata loop_{$loop}_{$code}_v.txt ret_re ret_im fwd_re fwd_im
    * current run
    alter vz_$loop acmag = 0
    alter iz_$loop acmag = 1
    ac dec 20 1 1g
    let probe_re = real(vz_{$loop}#branch)
    let probe_im = imag(vz_{$loop}#branch)
    wrdata loop_{$loop}_{$code}_i.txt probe_re probe_im
    alter iz_$loop acmag = 0
  end
end
.endc
.end
