* one loop opened at its amplifier output, the other two closed, at three control settings
.include fixture.spice
vsrc src 0 0
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1

* PROBE
* Series source from the amplifier output (drive) to its loads (load), and a
* current injected into the amplifier side: closed at DC, two AC injections.
vinj load drive dc 0 ac 1
iinj 0 drive dc 0 ac 0

.include ../netlist/sesvat.spice

.control
save v(drive) v(load) v($inp_node) v($inn_node) i(vinj)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f loop_v.txt loop_i.txt
foreach level 0.1 0.55 1.0
  alter vvc dc = $level
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 10g
  let vc_set = real(frequency) * 0 + $level
  let inp = v($inp_node)
  let inn = v($inn_node)
  wrdata loop_v.txt vc_set drive load inp inn
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 10g
  let vc_set = real(frequency) * 0 + $level
  let probe = i(vinj)
  wrdata loop_i.txt vc_set probe
end
.endc
.end
