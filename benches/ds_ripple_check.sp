* sesvat ds_ripple_check: attenuation under 20 mV peak to peak of 1 MHz supply ripple, 100 MHz tone
.include harness.spice

vvdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)
ven en 0 {vdd}
vvc vc_dac 0 dc 0.55
* -15 dBm available from 50 ohm
vsrc src 0 dc 0 sin(0 0.11247 100meg)

.control
set num_threads=1
save v(vdd) v(src) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f ripple.txt
foreach level 0.1 0.55 1.0
  alter vvc dc = $level
  tran 200p 2.2u 0 200p
  linearize v(vdd) v(src) v(rf_out)
  let vc_set = time * 0 + $level
  let rf_hz = time * 0 + 100e6
  wrdata ripple.txt vc_set rf_hz v(vdd) v(src) v(rf_out)
  destroy all
end
.endc
.end
