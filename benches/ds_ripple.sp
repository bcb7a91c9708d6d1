* sesvat ds_ripple: attenuation at 1 GHz under 20 mV peak to peak of supply ripple
.include harness.spice

.param ripple_hz=1meg
vvdd vdd 0 dc {vdd} sin({vdd} 10m {ripple_hz})
ven en 0 {vdd}
vvc vc_dac 0 dc 0.55
* -15 dBm available from 50 ohm, as in main
vsrc src 0 dc 0 sin(0 0.11247 1g)

.control
set num_threads=1
save v(vdd) v(src) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f ripple.txt
foreach level 0.1 0.55 1.0
  alter vvc dc = $level
  tran 20p 2.2u 0 20p
  linearize v(vdd) v(src) v(rf_out)
  let vc_set = time * 0 + $level
  wrdata ripple.txt vc_set v(vdd) v(src) v(rf_out)
  destroy all
end
.endc
.end
