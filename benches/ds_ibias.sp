* sesvat ds_ibias: attenuation at 1 GHz with ibias 5 % low and 5 % high
.include harness.spice

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1
vsrc src 0 dc 0 ac 1

* TRIM OF THE REFERENCE
* Adds a share of the fixture's reference to ibias: gain 0.005 against its
* 0.1 moves ibias by 5 %.
ftrim 0 ibias vref_sense 0

.control
set num_threads=1
save v(src) v(rf_in) v(rf_out)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f ibias.txt
foreach trim -0.005 0 0.005
  alter ftrim gain = $trim
  foreach level 0.1 0.3 0.55 0.8 1.0
    alter vvc dc = $level
    ac lin 21 0.9g 1.1g
    let vc_set = real(frequency) * 0 + $level
    let ibias_scale = real(frequency) * 0 + 1 + $trim / 0.1
    wrdata ibias.txt vc_set ibias_scale v(src) v(rf_in) v(rf_out)
  end
end
.endc
.end
