* sesvat sparam: attenuation, law and S11 over the control range
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1
vsrc src 0 dc 0 ac 1

.control
save v(src) v(rf_in) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f sparam.txt
* 0.1 to 1.0 V in 0.05 V steps for S11, then the law points not on that grid
foreach level 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 0.19 0.27 0.43 0.51 0.59 0.67 0.83 0.91
  alter vvc dc = $level
  ac lin 296 50meg 3g
  let vc_set = real(frequency) * 0 + $level
  wrdata sparam.txt vc_set v(src) v(rf_in) v(rf_out)
end
.endc
.end
