* two -15 dBm tones 10 MHz apart about 1 GHz, at the control level vc_level
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc {vc_level}
vsrc src tone 0 sin(0 0.11247 995meg)
vsrc2 tone 0 0 sin(0 0.11247 1005meg)

* The third-order products sit about 50 dB under the tones, so the solver
* tolerances are tightened to keep its noise well below them. At reltol 1e-6
* the figure still moved by up to 0.1 dB against a tenth of the tolerance.
.options reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
save v(rf_out)
tran 10p 300n 0 10p
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(rf_out)
.endc
.end
