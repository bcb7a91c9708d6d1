* sesvat testbench fixture

* REFERENCE
* The transceiver's reference is a bandgap voltage over a res_generic_po, so
* ibias follows the arms in sheet resistance and temperature.
vref ref_top 0 1.2
xrref ref_top ref_sense sky130_fd_pr__res_generic_po w=5 l=1230.9
vref_sense ref_sense 0 0
fref 0 ibias vref_sense 0.1

* CONTROL DAC
rvc vc_dac vc 1k

* RF PORTS
rsrc src rf_in 50
rload rf_out 0 50
