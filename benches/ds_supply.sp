* sesvat ds_supply: attenuation at 1 GHz with the supply 10 mV low and high
.include harness.spice

vvdd vdd_nominal 0 {vdd}
vshift vdd vdd_nominal 0
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1
vsrc src 0 dc 0 ac 1

.control
set num_threads=1
save v(src) v(rf_in) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f supply.txt
foreach shift -0.01 0.01
  alter vshift dc = $shift
  foreach level 0.1 0.55 1.0
    alter vvc dc = $level
    ac lin 21 0.9g 1.1g
    let vc_set = real(frequency) * 0 + $level
    let vdd_shift = real(frequency) * 0 + $shift
    wrdata supply.txt vc_set vdd_shift v(src) v(rf_in) v(rf_out)
  end
end
.endc
.end
