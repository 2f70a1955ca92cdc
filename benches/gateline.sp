THEDRA gate-line driver loop: VGP with the full unit load and the bench's IBIAS source

.include static.spice
.include nodesets.spice

vdd vdd 0 {vdd}

.control
* code 0, where the unit currents are lowest
alterparam msb_on = 0
reset

* voltage run
alter vz_vgp acmag = 1
ac dec 20 1 100meg
let ret_re = real(v(vgp_d))
let ret_im = imag(v(vgp_d))
let fwd_re = real(v(vgp_l))
let fwd_im = imag(v(vgp_l))
wrdata loop_vgp_1_v.txt ret_re ret_im fwd_re fwd_im

* current run
alter vz_vgp acmag = 0
alter iz_vgp acmag = 1
ac dec 20 1 100meg
let probe_re = real(vz_vgp#branch)
let probe_im = imag(vz_vgp#branch)
wrdata loop_vgp_1_i.txt probe_re probe_im
.endc
.end
