#!/usr/bin/env bash
set -euo pipefail

root="$PWD"
cd "$SIGNOFF_DIR"
rm -f sesvat_core_rc.* core_rc.sp core_rc.txt core_rc.log magic.log

# RC EXTRACTION
# Magic gives wires, vias and contacts as resistors. The resistor units
# keep their bodies only, so every figure below compares parts of this one
# netlist with each other.
CORE_RC_LAYOUT="$root/build/layout" magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/benches/core_rc.tcl" \
  > magic.log 2>&1 || { tail -5 magic.log >&2; echo "magic failed" >&2; exit 1; }
grep -q '^\.subckt sesvat_core_rc rf_in rf_out vss g_lin g_br g_mat g_sh rep mrep mref rep_s' sesvat_core_rc.spice \
  || { echo "no sesvat_core_rc subcircuit with the core's ports in sesvat_core_rc.spice" >&2; exit 1; }

cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT

# DECK
# xloop holds both loops on the RC netlist with the core bench's ideal
# amplifiers, d_ref referred to rep_g and the divider's current into it.
# The other copies read the RF devices at the replicas' own gate voltages
# and current density, so that centring is no part of the figures. A
# copy's g_lin sits I_off x R_offa above the loop's, with the same I_off,
# which puts bridge A on the loop's g_lin and, because R_offb equals
# R_offa, bridge B on its tapb.
#   xbr   bridge with the shunt off, forced to the replica's drop
#   xarm  the arms alone at the same voltage, subtracted from xbr
#   xmat  RF bridged-T fed 8 I_m and terminated in R_ref / 8, shunt on g_mat
#   _c    the capacitance-only netlist at the same gates and drive
cat > core_rc.sp <<DECK
* sesvat core: replica and RF resistances from the RC extraction
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include sesvat_core_rc.spice

* LOOPS
.param loop_gain = 1e6
.include $root/benches/core_loops.spice
rin_dc lin 0 50
rout_dc lout 0 50
xloop lin lout 0 g_lin g_br g_mat g_sh rep mrep mref rep_s rep_g sesvat_core_rc
bdrop drop 0 v = v(rep_s) - v(rep_g)

DECK

rf_copies() {
  local x=$1 core=$2
  cat <<DECK
bgl$x gl$x 0 v = 2 * v(g_lin) - v(xloop.tapa)
foff$x gb$x 0 vx_sense 1
bbr$x br_f$x 0 v = v(drop)
vbr$x br_f$x br_in$x 0
xbr$x br_in$x 0 0 gl$x gb$x 0 0 0 br_mrep$x br_mref$x br_rep_s$x br_rep_g$x $core
barm$x arm_f$x 0 v = v(drop)
varm$x arm_f$x arm_in$x 0
xarm$x arm_in$x 0 0 0 0 0 0 0 arm_mrep$x arm_mref$x arm_rep_s$x arm_rep_g$x $core
DECK
}

{
  echo "* RF COPIES"
  rf_copies _r sesvat_core_rc
  cat <<DECK
bgl_m gl_m 0 v = 2 * v(g_lin) - v(xloop.tapa)
foff_m gb_m 0 vx_sense 1
bsh_m gsh_m 0 v = v(g_mat)
fmat 0 mat_in vmrep_meter 8
bterm mat_out 0 i = 8 * v(mat_out) * i(vmrep_meter) / v(mref)
xmat mat_in mat_out 0 gl_m gb_m 0 gsh_m 0 mat_mrep mat_mref mat_rep_s mat_rep_g sesvat_core_rc

* CAPACITANCE-ONLY COPIES
bglr_c glr_c 0 v = v(g_lin)
foffr_c gbr_c 0 vx_sense 1
frep_c 0 rep_c vrep_meter 1
bdiv_c 0 rep_g_c i = v(vc) / 400k
xrep_c 0 0 0 glr_c gbr_c 0 0 rep_c c_mrep c_mref rep_s_c rep_g_c sesvat_core
DECK
  rf_copies _c sesvat_core
  cat <<DECK

.options klu
.nodeset v(g_lin)=1.2 v(g_br)=1.2 v(g_mat)=1.0 v(g_sh)=1.0 v(rep_s)=2.5m v(mrep)=25m v(mref)=25m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level 0.10 0.55 1.00
  alter vvc dc = \$level
  op
  let vc_set = \$level
  let i_rep = i(vrep_meter)
  let i_br = i(vbr_r)
  let i_arm = i(varm_r)
  let i_br_c = i(vbr_c)
  let i_arm_c = i(varm_c)
  wrdata core_rc.txt vc_set v(rep_s) v(rep_g) i_rep v(rep_s_c) v(rep_g_c) i_br i_arm i_br_c i_arm_c v(mrep) v(mat_in)
end
.endc
.end
DECK
} >> core_rc.sp

ngspice -b core_rc.sp > core_rc.log 2>&1 || { tail -5 core_rc.log >&2; echo "ngspice failed on core_rc.sp" >&2; exit 1; }
if grep -qiE '^error|[^a-z]error:|fatal' core_rc.log; then
  grep -iE 'error|fatal' core_rc.log | head -5 >&2
  echo "ngspice reported an error in core_rc.sp" >&2
  exit 1
fi
cd "$root"
python3 -m measure core_rc "$SIGNOFF_DIR/core_rc.txt"
