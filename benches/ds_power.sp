* sesvat ds_power: supply power over the control range, and muted
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 13.5u {vdd} 13.51u 0)
vvc vc_dac 0 pwl(0 0
+ 1u 0 1.01u 0.1 2u 0.1 2.01u 0.2 3u 0.2 3.01u 0.3 4u 0.3 4.01u 0.4
+ 5u 0.4 5.01u 0.5 6u 0.5 6.01u 0.6 7u 0.6 7.01u 0.7 8u 0.7 8.01u 0.8
+ 9u 0.8 9.01u 0.9 10u 0.9 10.01u 1.0 11u 1.0 11.01u 1.1 12u 1.1 12.01u 1.2
+ 13u 1.2 13.01u 0.55)
vsrc src 0 0

.control
set num_threads=1
save v(vc_dac) v(en) v(vdd) i(vvdd) v(ibias) i(vvc)
tran 2n 15.5u 0 2n
* PIN LOADS
meas tran ibias_pin_v avg v(ibias) from=10.9u to=11u
meas tran ibias_pin_mute_v avg v(ibias) from=15.4u to=15.5u
meas tran vc_current avg i(vvc) from=10.9u to=11u
let vc_pin_ua = -vc_current * 1e6
print vc_pin_ua
linearize v(vc_dac) v(en) v(vdd) i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata dspower.txt v(vc_dac) v(en) v(vdd) i(vvdd)
.endc
.end
