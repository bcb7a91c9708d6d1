* sesvat main: whole circuit from power-up, attenuation at three control settings
.include harness.spice

vvdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vvc vc_dac 0 pwl(0 0.19 3u 0.19 3.01u 0.55 4.5u 0.55 4.51u 0.91)
* -15 dBm available from 50 ohm
vsrc src 0 dc 0 sin(0 0.11247 1g)

.control
save v(vc_dac) v(src) v(rf_out)
tran 20p 6u 0 20p uic
linearize v(vc_dac) v(src) v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata main.txt v(vc_dac) v(src) v(rf_out)
.endc
.end
