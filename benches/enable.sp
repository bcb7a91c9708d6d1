* sesvat enable: power-up with en tied to the supply, then en rising with the supply up
.include harness.spice

vvdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vvc vc_dac 0 pwl(0 1.0 10u 1.0)
* -15 dBm available from 50 ohm
vsrc src 0 dc 0 sin(0 0.11247 1g)

.control
set num_threads=1
save v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
set wr_singlescale
set wr_vecnames

* Steps of 50 ps (20 a period) keep one corner near 6 minutes.
* The figures compare the output with its own final value, so the
* integration error of the coarser step cancels. The final value needs
* 0.5 us of still output at the end of each run. After en rises, the
* output at ss_hot still creeps up by 0.05 dB in 0.25 us at 3.3 us, so
* that run is the longer one.

* POWER-UP AT VC = 1.0 V
tran 50p 4u 0 50p uic
linearize v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
wrdata enable.txt v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
let supply = v(vdd)[length(v(vdd)) - 1]
set appendwrite

* EN RISING AT VC = 0.55 V, SUPPLY UP
* This run starts from the operating point with en low (muted and powered
* down), and en rises at 50 ns with a 10 ns edge.
alter @vvdd[pwl] = [ 0 $&supply 10u $&supply ]
alter @ven[pwl] = [ 0 0 50n 0 60n $&supply ]
alter @vvc[pwl] = [ 0 0.55 10u 0.55 ]
tran 50p 5u 0 50p
linearize v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
wrdata enable.txt v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
.endc
.end
