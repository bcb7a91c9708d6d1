#!/usr/bin/env bash
# Reruns one signoff sim run folder with one change to its deck, and runs the
# bench's figure code on the result. Not run in CI.
#   benches/variant.sh KIND RUN_FOLDER FIGURE
# KIND: throughout (the tone on for the whole run), tenth or hundredth (every
# solver tolerance of the tone transients at that share).
set -euo pipefail
kind=$1
run=$(cd "$2" && pwd)
figure=$3
root=$(cd "$(dirname "$0")/.." && pwd)
spiceinit=$(cd "$run/../../.." && pwd)/spice/.spiceinit
out=$run.$kind
rm -rf "$out" && mkdir -p "$out"
cp "$run/cells.spice" "$spiceinit" "$out/"

case $kind in
  throughout)
    edit='s/^vgate tone_on 0 pwl(.*/vgate tone_on 0 dc 1/; /^alter @vgate/d' ;;
  tenth)
    edit='s/^\.options reltol=1e-5$/.options reltol=1e-6 vntol=1e-7 abstol=1e-13 chgtol=1e-15/' ;;
  hundredth)
    edit='s/^\.options reltol=1e-5$/.options reltol=1e-7 vntol=1e-8 abstol=1e-14 chgtol=1e-16/' ;;
  *) echo "unknown variant $kind" >&2; exit 2 ;;
esac
sed "$edit" "$run/run.sp" >"$out/run.sp"
if cmp -s "$run/run.sp" "$out/run.sp"; then
  echo "$kind: the deck in $run has nothing to change" >&2
  exit 1
fi

cd "$out"
/usr/bin/time -f "cpu_s = %U" -o time.txt ngspice -b run.sp >run.log 2>&1
if grep -qiE '^error|simulation interrupted|doAnalyses' run.log; then
  echo "$kind: ngspice failed in $out" >&2
  exit 1
fi
cd "$root"
SIGNOFF_DIR=$out python3 -m measure "$figure" >"$out/post.log"
