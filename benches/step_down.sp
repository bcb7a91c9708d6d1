* sesvat step_down: control step from 1.0 to 0.1 V
.param vc_from=1.0 vc_to=0.1

* TONE
* On from 80 ns to 1 us after the step, with a lead of 0.4 us before the
* reading that ends at the step, and again 0.42 us before the final 0.5 us
* span. The settled value at 0.1 V still moves by 0.01 dB over the last
* 0.5 us at ss_hot, so this run is longer than step_up's.
vgate tone_on 0 pwl(0 0 78n 0 80n 1 1.502u 1 1.504u 0 2.558u 0 2.56u 1 3.5u 1)

.control
set step_stop = 3.5u
.endc
.include step.spice
