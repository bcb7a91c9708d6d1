* sesvat step_up: control step from 0.1 to 1.0 V
.param vc_from=0.1 vc_to=1.0
.control
set step_stop = 1.8u
.endc
.include step.spice
