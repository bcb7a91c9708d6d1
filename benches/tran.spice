* integration settings of the tone transients
* The bridge and shunt gates hang on several hundred kohm of res_high_po, and
* at the default reltol the solver leaves a false DC drop of millivolts across
* those feeds under the tone, which moves attenuation by up to 0.2 dB.
.options reltol=1e-5
