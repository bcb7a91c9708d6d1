#!/usr/bin/env bash
set -euo pipefail

root="$PWD"
cd "$SIGNOFF_DIR"
rm -f dc.txt arms.txt low.txt high.txt check.txt model_params.txt model_points.txt model.txt iverilog.log

# The sparam testbench's control grid and law points
levels=$(cd "$root" && python3 -c 'from measure.runs import LAW_POINTS, S11_POINTS
print(" ".join(f"{level:.2f}" for level in sorted(set(LAW_POINTS + S11_POINTS))))')
dc_only="0.00 0.05 1.10 1.20"

cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT

simulate() {
  ngspice -b "$1" > "${1%.sp}.log" 2>&1 || { echo "ngspice failed on $1" >&2; exit 1; }
  if grep -qiE '^error|[^a-z]error:|fatal' "${1%.sp}.log"; then
    grep -iE 'error|fatal' "${1%.sp}.log" | head -5 >&2
    echo "ngspice reported an error in $1" >&2
    exit 1
  fi
}

# ARMS
# The core alone with every gate low, 1 mA through both arms in series
cat > model_arms.sp <<DECK
* sesvat model: arm resistance of the core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vvdd vdd 0 {vdd}
iarm 0 rf_in dc 1m
vout rf_out 0 0
xcore rf_in rf_out 0 0 0 0 0 0 0 0 0 0 sesvat_core
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata arms.txt v(rf_in)
.endc
.end
DECK

# LOOPS
# Whole circuit at each control setting: the loops' DC law, R1 and R2 at
# 10 MHz, the parasitics from 1.5 to 3 GHz
whole_circuit() {
  cat <<DECK
* sesvat model: $1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/harness.spice
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 dc 0.1
vsrc src 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
DECK
}

{ whole_circuit "loop law, low- and high-frequency two-port"; cat <<DECK
foreach level $levels
  alter vvc dc = \$level
  op
  let vc_set = \$level
  wrdata dc.txt vc_set v(vc) v(xdut.xloops.d_ref) v(xdut.xloops.rep_s)
  ac lin 2 10meg 20meg
  let vc_set = real(frequency) * 0 + \$level
  wrdata low.txt vc_set v(src) v(rf_in) v(rf_out)
  ac lin 7 1.5g 3g
  let vc_set = real(frequency) * 0 + \$level
  wrdata high.txt vc_set v(src) v(rf_in) v(rf_out)
end
foreach level $dc_only
  alter vvc dc = \$level
  op
  let vc_set = \$level
  wrdata dc.txt vc_set v(vc) v(xdut.xloops.d_ref) v(xdut.xloops.rep_s)
end
.endc
.end
DECK
} > model_loops.sp

# CHECK
# The transistors' attenuation at 1 GHz, never used by the fit
{ whole_circuit "whole circuit at 1 GHz over the control sweep"; cat <<DECK
foreach level $levels
  alter vvc dc = \$level
  ac lin 2 1g 1.1g
  let vc_set = real(frequency) * 0 + \$level
  wrdata check.txt vc_set v(src) v(rf_in) v(rf_out)
end
.endc
.end
DECK
} > model_check.sp

simulate model_arms.sp
simulate model_loops.sp
simulate model_check.sp

# FIT AND MODEL
cd "$root"
python3 -m measure.model fit "$SIGNOFF_DIR"
python3 -m measure.model points "$SIGNOFF_DIR"
flags=()
while read -r name equals value; do
  flags+=(-P "sesvat_sweep.$name=$value")
done < "$SIGNOFF_DIR/model_params.txt"
# iverilog only warns about a -P value it cannot read and keeps the default
iverilog -g2012 "${flags[@]}" -o "$SIGNOFF_DIR/model.vvp" model/sesvat.sv model/sesvat_sweep.sv \
  > "$SIGNOFF_DIR/iverilog.log" 2>&1
if [ -s "$SIGNOFF_DIR/iverilog.log" ]; then
  cat "$SIGNOFF_DIR/iverilog.log" >&2
  exit 1
fi
vvp -n "$SIGNOFF_DIR/model.vvp" +points="$SIGNOFF_DIR/model_points.txt" > "$SIGNOFF_DIR/model.txt"
python3 -m measure.model compare "$SIGNOFF_DIR"
