* sesvat ds_psrr: small-signal transfer from vdd to the gates and loop nodes
.include harness.spice

vvdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1
vsrc src 0 0

.control
set num_threads=1
save v(xdut.g_lin) v(xdut.xloops.g_br) v(xdut.g_mat) v(xdut.xloops.g_sh) v(xdut.xloops.rep_s) v(xdut.xloops.d_ref) v(xdut.xloops.mrep) v(xdut.xloops.mref)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f psrr.txt
foreach level 0.1 0.55 1.0
  alter vvc dc = $level
  ac dec 20 1k 100meg
  let vc_set = real(frequency) * 0 + $level
  let g_lin = v(xdut.g_lin)
  let g_br = v(xdut.xloops.g_br)
  let g_mat = v(xdut.g_mat)
  let g_sh = v(xdut.xloops.g_sh)
  let rep = v(xdut.xloops.rep_s)
  let d_ref = v(xdut.xloops.d_ref)
  let mrep = v(xdut.xloops.mrep)
  let mref = v(xdut.xloops.mref)
  wrdata psrr.txt vc_set g_lin g_br g_mat g_sh rep d_ref mrep mref
end
.endc
.end
