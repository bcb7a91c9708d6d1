* sesvat ds_level: attenuation at 1 GHz for a 0 dBm tone against a -35 dBm tone
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1
* -35 dBm available from 50 ohm; 0 dBm is 0.63246 V
vsrc src 0 dc 0 sin(0 0.011247 1g)

.control
set num_threads=1
save v(src) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f level.txt
foreach amplitude 0.011247 0.63246
  alter @vsrc[sin] = [ 0 $amplitude 1g ]
  foreach level 0.1 0.55 0.91 1.0
    alter vvc dc = $level
    tran 20p 300n 0 20p
    linearize v(src) v(rf_out)
    let vc_set = time * 0 + $level
    wrdata level.txt vc_set v(src) v(rf_out)
    destroy all
  end
end
.endc
.end
