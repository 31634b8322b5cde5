#!/usr/bin/env bash
# make crossings: each block's shortest bench once at every crossing corner of configs/crossings.toml
# (powerup with its VDDD dip among them). Outside CI. Each bench runs its corners in turn (one run folder a
# bench), three benches at a time, one ngspice thread each. The figures and the row verdicts that
# `signoff sim` prints land in build/crossings/BENCH.log; a bench that fails to run ends the script
# non-zero. doc/crossings.md records a run's results.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
corners="x_ss_cold_typ x_ff_hot_low x_ff_cold_high x_ff_wcs x_ss_bcs x_tt_wcs x_tt_bcs"
# lna: sparam, noise; rfpad and clamp: esd; every block's leakage: pdown; bias: startup;
# detector: detector; testmux, por and the controller: powerup
benches="sparam noise esd pdown startup detector powerup"
run_bench() {
  local bench=$1 corner status=0
  : > "$out/$bench.log"
  for corner in $corners; do
    signoff sim configs/crossings.toml "$bench" --corner "$corner" --samples 0 >> "$out/$bench.log" 2>&1 || status=1
  done
  return $status
}
export -f run_bench
export out corners
status=0
printf '%s\n' $benches | xargs -P 3 -I{} bash -c 'run_bench {}' || status=1
grep -hE "^[a-z_]+ x_|^row |could not|error" "$out"/*.log
exit $status
