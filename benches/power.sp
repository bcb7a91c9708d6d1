* sesvat power: supply power at three control settings
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 pwl(0 0.1 1.5u 0.1 1.51u 0.55 3u 0.55 3.01u 1.0)
vsrc src 0 0

.control
save v(vc_dac) v(vdd) i(vvdd)
tran 1n 4.5u 0 1n
linearize v(vc_dac) v(vdd) i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vc_dac) v(vdd) i(vvdd)
.endc
.end
