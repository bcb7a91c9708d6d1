* sesvat step_up: control step from 0.1 to 1.0 V
.param vc_from=0.1 vc_to=1.0

* TONE
* On from 80 ns to the end: a lead of 0.4 us before the reading that ends at
* the step, then the first microsecond after the step and the final 0.5 us,
* which leave no stretch long enough to switch it off.
vgate tone_on 0 pwl(0 0 78n 0 80n 1 2.2u 1)

.control
set step_stop = 2.2u
.endc
.include step.spice
