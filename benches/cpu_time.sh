#!/usr/bin/env bash
# CPU time of the whole-circuit tone transients, this tree against an earlier
# commit, in one run on one machine. Not run in CI.
#   benches/cpu_time.sh COMMIT "CORNER ..." JOBS
set -euo pipefail
cd "$(dirname "$0")/.."
base=${1:?commit to compare against}
corners=${2:-tt}
jobs=${3:-4}
benches="main step_up step_down enable"
out=build/cpu_time
rm -rf "$out" && mkdir -p "$out"

# EARLIER TREE
git archive "$base" | tar -x -C "$out" --one-top-level=base
make -s -C "$out/base" netlists layout >"$out/base.build.log" 2>&1
make -s netlists layout >"$out/this.build.log" 2>&1

# RUNS
# Each run is timed around signoff sim, so the CPU time counts ngspice and
# the figure code alike.
for tree in base this; do
  root=$([ "$tree" = base ] && echo "$out/base" || echo .)
  for corner in $corners; do
    for bench in $benches; do
      echo "$tree $root $bench $corner"
    done
  done
done | xargs -P "$jobs" -L 1 sh -c '
  cd "$1" && /usr/bin/time -f "cpu $0 $2 $3 %U %S %e" -a -o '"$PWD/$out"'/times.txt \
    signoff sim signoff/sesvat.toml "$2" --corner "$3" --out build/cpu_time_runs/$2.$3 \
    >'"$PWD/$out"'/$0.$2.$3.log 2>&1
  # a missed row exits non-zero too (enable_excess), so a run counts when its figures were printed
  grep -q " = " build/cpu_time_runs/$2.$3/spec/$2/$3/post.log 2>/dev/null \
    || echo "$0 $2 $3 gave no figures" >>'"$PWD/$out"'/failed.txt'

# TABLE
if [ -s "$out/failed.txt" ]; then cat "$out/failed.txt"; exit 1; fi
awk -v cores="$(nproc)" -v base="$base" '
  $1 != "cpu" { next }
  { $1 = ""; $0 = $0 }
  { cpu[$1, $2, $3] = $4 + $5; total[$1] += $4 + $5; seen[$2 " " $3] = 1 }
  END {
    printf "| testbench | corner | %s, CPU s | this tree, CPU s |\n|---|---|---|---|\n", base
    for (key in seen) { split(key, part, " "); printf "| %s | %s | %.0f | %.0f |\n", part[1], part[2], cpu["base", part[1], part[2]], cpu["this", part[1], part[2]] }
    printf "| all | | %.0f | %.0f (%.2f) |\n", total["base"], total["this"], total["this"] / total["base"]
    printf "\n%d cores\n", cores
  }' "$out/times.txt" | tee "$out/table.md"
