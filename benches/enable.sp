* sesvat enable: power-up with en tied to the supply, then en rising with the supply up
.include harness.spice
.include tone.spice
.include tran.spice

vvdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vvc vc_dac 0 pwl(0 1.0 10u 1.0)

* TONE
* On 0.4 us before each event (the supply at 90 %, en rising), and on to the
* end, since the output is read from the event on.
vgate tone_on 0 pwl(0 0 0.498u 0 0.5u 1 10u 1)

.control
set num_threads=1
save v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
set wr_singlescale
set wr_vecnames

* The final value needs 0.5 us of still output at the end of each run. After
* en rises, the output at ss_hot still moves by 0.035 dB over the 0.5 us that
* end 3.75 us later, so that run ends 4.25 us after en.

* POWER-UP AT VC = 1.0 V
tran 20p 4u 0 2n uic
wrdata enable.txt v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
let supply = v(vdd)[length(v(vdd)) - 1]
set appendwrite

* EN RISING AT VC = 0.55 V, SUPPLY UP
* This run starts from the operating point with en low (muted and powered
* down), and en rises at 0.45 us with a 10 ns edge.
alter @vvdd[pwl] = [ 0 $&supply 10u $&supply ]
alter @ven[pwl] = [ 0 0 0.45u 0 0.46u $&supply ]
alter @vvc[pwl] = [ 0 0.55 10u 0.55 ]
alter @vgate[pwl] = [ 0 0 0.048u 0 0.05u 1 10u 1 ]
tran 20p 4.7u 0 2n
wrdata enable.txt v(vdd) v(en) v(vc_dac) v(src) v(rf_out)
.endc
.end
