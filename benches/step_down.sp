* sesvat step_down: control step from 1.0 to 0.1 V
.param vc_from=1.0 vc_to=0.1
* The settled value at 0.1 V still creeps up by about 0.01 dB from 2.6 to
* 4.1 us at ss_hot, so this run is longer than step_up's.
.control
set step_stop = 3.1u
.endc
.include step.spice
