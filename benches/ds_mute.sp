* sesvat ds_mute: isolation and return loss with en low
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 0
vvc vc_dac 0 dc 0.1
vsrc src 0 dc 0 ac 1

.control
set num_threads=1
save v(src) v(rf_in) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f mute.txt
foreach level 0.1 0.55 1.0
  alter vvc dc = $level
  ac lin 196 50meg 2g
  let vc_set = real(frequency) * 0 + $level
  wrdata mute.txt vc_set v(src) v(rf_in) v(rf_out)
end
.endc
.end
