# Core: matching replica bridge slice cannot be centred from R_off

The bridge slice of the matching replica sits between mrep (25 mV) and the
replica output, so its mean channel potential is 15 to 21 mV over the control
range. The linearity replica's is d_ref/2, at most 12.5 mV. Any tap on R_off
lies between g_br and g_lin, so it leaves the slice short of gate drive by
up to about 25 mV, worst in mid-range where the bridge overdrive is small.
The loop then sets R2 low by 5 to 9% and attenuation reads high.

We take the slice gate from the top of R_off (g_lin) and raise R_soff to
11.3 kohm (23 mV at 2 uA). The shunt slice is then driven harder than its own
channel needs, which makes up for most of the bridge slice error. R_off/R_x
came out at 0.43, below n/2, because the linearity replica runs near threshold
at high Vc and the residual slice error is shared with R1.

Worst law error in the development testbench (ideal OTAs and currents),
Vc = 0.19 to 0.91 V, over the five corners:

| choice | worst law error |
|---|---|
| R_off/R_x 0.69, R_soff 3.6 k, slice at g_lin | 0.55 dB |
| R_off/R_x 0.44, R_soff 10.6 k, slice at mid-tap | 0.44 dB |
| R_off/R_x 0.43, R_soff 11.3 k, slice at g_lin | 0.28 dB |
