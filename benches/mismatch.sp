* sesvat mismatch: attenuation at 1 GHz, Vc = 0.55 V and 0.1 V, one sample a run
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0.55
vsrc src 0 dc 0 ac 1

.control
save v(src) v(rf_in) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f mismatch.txt
foreach level 0.55 0.1
  alter vvc dc = $level
  ac lin 21 0.9g 1.1g
  let vc_set = real(frequency) * 0 + $level
  wrdata mismatch.txt vc_set v(src) v(rf_in) v(rf_out)
end
.endc
.end
