* sesvat step_down: control step from 1.0 to 0.1 V
.param vc_from=1.0 vc_to=0.1
.include step.spice
