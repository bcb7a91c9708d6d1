* sesvat ds_range: attenuation and S11 with the control outside 0.1 to 1.0 V
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0
vsrc src 0 dc 0 ac 1

.control
set num_threads=1
save v(src) v(rf_in) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f range.txt
foreach level 0 0.05 1.05 1.2
  alter vvc dc = $level
  ac lin 196 50meg 2g
  let vc_set = real(frequency) * 0 + $level
  wrdata range.txt vc_set v(src) v(rf_in) v(rf_out)
end
.endc
.end
