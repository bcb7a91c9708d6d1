* full-span control step at 0.5 us, from vc_from to vc_to, with a 1 GHz tone
.include harness.spice
.include tone.spice
.include tran.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 pwl(0 {vc_from} 0.5u {vc_from} 0.51u {vc_to})

.control
set num_threads=1
save v(vc_dac) v(src) v(rf_out)
tran 20p $step_stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vc_dac) v(src) v(rf_out)
.endc
.end
