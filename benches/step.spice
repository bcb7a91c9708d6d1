* full-span control step at 100 ns, from vc_from to vc_to, with a 1 GHz tone
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 pwl(0 {vc_from} 100n {vc_from} 110n {vc_to})
vsrc src 0 dc 0 sin(0 0.11247 1g)

.control
save v(vc_dac) v(src) v(rf_out)
tran 20p $step_stop 0 20p
linearize v(vc_dac) v(src) v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vc_dac) v(src) v(rf_out)
.endc
.end
