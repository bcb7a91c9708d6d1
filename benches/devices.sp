sesvat core devices: overdrive of bridge and shunt, linearity replica drop ratio

* REFERENCE
* Sheet scale of the corner is read from the reference resistor itself, so
* iref_tt must be the current of this resistor at tt, 27 C.
vref rt 0 1.2
xrref rt rb sky130_fd_pr__res_generic_po w=2 l=4979
vsense rb 0 0
.param iref_tt = 9.7205u
.param krep = {55.556u/iref_tt}

* SUPPLY, ONLY TO READ THE AMPLIFIER HEADROOM
vvdd vdd 0 {vdd}

* GATE SWEEP
vsweep gsweep 0 0

* BRIDGE AND LINEARITY REPLICA
* rf_in and rf_out sit at +1 and -1 mV, so the bridge channel is centred on
* 0 V as in the RF path and the midpoint carries no shunt current.
vbp bp 0 1m
vbn bn 0 -1m
vbrep brep 0 2m
xbr bp bn 0 gsweep gsweep 0 0 brep_f 0 0 brep 0 sesvat_core

* SHUNT
vsh sp 0 1m
xsh sp sp 0 0 0 gsweep gsweep 0 0 0 0 0 sesvat_core

* LINEARITY LOOPS AT VC = 1.0 AND 0.1 V
* Ideal amplifier and currents; I_off is d_ref across a kit R_x as in the V-to-I.
vdmax dmax 0 25m
elin_max glin_max 0 rep_s_max dmax 1e5
frep_max 0 rep_max vsense {krep}
xrx_max dmax xmax 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
vx_max xmax 0 0
foff_max gbr_max 0 vx_max 1
xlin_max 0 0 0 glin_max gbr_max 0 0 rep_max 0 0 rep_s_max 0 sesvat_core

vdmin dmin 0 2.5m
elin_min glin_min 0 rep_s_min dmin 1e5
frep_min 0 rep_min vsense {krep}
xrx_min dmin xmin 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
vx_min xmin 0 0
foff_min gbr_min 0 vx_min 1
xlin_min 0 0 0 glin_min gbr_min 0 0 rep_min 0 0 rep_s_min 0 sesvat_core

vnom iref_nom 0 {iref_tt}
.nodeset v(glin_max)=0.9 v(gbr_max)=0.9 v(rep_s_max)=25m v(glin_min)=1.4 v(gbr_min)=1.4 v(rep_s_min)=2.5m

.control
set num_threads=1

* RF targets scale with the arms, as the loops make them
op
let scale = v(iref_nom) / i(vsense)
let r1_target = 22.5 * scale
let r2_target = 2500 / 225 * scale
let g_br_max_v = v(gbr_min)
let lin_headroom_v = v(vdd) - v(glin_min)
let lin_gate = v(glin_max)
let lin_drop = v(rep_s_max)

dc vsweep 0 2.5 2m
let vg = v(gsweep)
let i_br = -i(vbp) + i(vbp)[0]
let i_rep = -i(vbrep)
let g_br = i_br / 2m
let g_sh = -i(vsh) / v(xsh.mid)
let i_sh = g_sh * 1m

* THRESHOLDS BY LINEAR EXTRAPOLATION
* The shunt is extrapolated on its conductance, since the arms in series
* move its drain with the gate.
let gm_br = deriv(i_br)
let gm_rep = deriv(i_rep)
let gm_sh = deriv(i_sh)
let peak_br = gm_br ge vecmax(gm_br)
let peak_rep = gm_rep ge vecmax(gm_rep)
let peak_sh = gm_sh ge vecmax(gm_sh)
let vth_br = vecmax(peak_br * (vg - i_br / gm_br))
let vth_rep = vecmax(peak_rep * (vg - i_rep / gm_rep)) - 1m  $ half the 2 mV drain
let vth_sh = vecmax(peak_sh * (vg - i_sh / gm_sh - v(xsh.mid) / 2))

* GATE AT THE TARGET RESISTANCE
let g1 = 1 / op1.r1_target
let g2 = 1 / op1.r2_target
meas dc br_gate_v find vg when g_br=g1 cross=1
meas dc sh_gate_v find vg when g_sh=g2 cross=1

let br_vov_max_v = br_gate_v - vth_br
let sh_vov_max_v = sh_gate_v - vth_sh
let drop_ratio = op1.lin_drop / (op1.lin_gate - vth_rep)
echo "br_vov_max_v = $&br_vov_max_v"
echo "sh_vov_max_v = $&sh_vov_max_v"
echo "g_br_max_v = $&op1.g_br_max_v"
echo "drop_ratio = $&drop_ratio"
echo "br_vth_v = $&vth_br"
echo "sh_vth_v = $&vth_sh"
echo "rep_vth_v = $&vth_rep"
echo "lin_gate_vc100_v = $&op1.lin_gate"
echo "lin_headroom_v = $&op1.lin_headroom_v"
.endc

.end
