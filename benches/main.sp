* sesvat main: whole circuit from power-up, attenuation at three control settings
.include harness.spice
.include tone.spice
.include tran.spice

vvdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vvc vc_dac 0 pwl(0 0.19 3u 0.19 3.01u 0.55 4.5u 0.55 4.51u 0.91)

* TONE
* On 0.42 us before the end of each plateau, so that each 20 ns reading has
* a lead of 0.4 us and the check 0.1 us earlier one of 0.3 us. Between the
* readings the solver takes long steps.
vgate tone_on 0 pwl(0 0 2.578u 0 2.58u 1 3u 1 3.002u 0 4.078u 0 4.08u 1 4.5u 1 4.502u 0 5.578u 0 5.58u 1 6u 1)

.control
set num_threads=1
save v(vc_dac) v(src) v(rf_out)
tran 20p 6u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata main.txt v(vc_dac) v(src) v(rf_out)
.endc
.end
