#!/usr/bin/env bash
# runs each bench named on the command line once at every crossing, one run at a time
set -uo pipefail
cd "$(dirname "$0")/.."

crossing_args() {
  case "$1" in
    ss_hot) echo "signoff/leira.toml --corner ss_cold --at temp=105" ;;
    ff_cold) echo "signoff/leira.toml --corner ff_hot --at temp=-40" ;;
    ff_hot_low_supply) echo "signoff/leira.toml --corner ff_hot --at vdd=1.62" ;;
    ss_cold_fast_passives) echo "sweeps/crossings.toml --corner ss_cold_fast_passives" ;;
    ff_hot_slow_passives) echo "sweeps/crossings.toml --corner ff_hot_slow_passives" ;;
    *) return 1 ;;
  esac
}

crossings=${CROSSINGS:-"ss_hot ff_cold ff_hot_low_supply ss_cold_fast_passives ff_hot_slow_passives"}

# two cores a run, because the converter's 1.8 V efficiency run goes beside its own
# no samples, so that comp_offset runs once and not over the 30 seeds of its row
# each run keeps its own folder, so that a miss can be read afterwards
for bench in "$@"; do
  for crossing in $crossings; do
    args=$(crossing_args "$crossing") || { echo "unknown crossing $crossing" >&2; exit 2; }
    read -r -a words <<< "$args"
    sweeps/logged.sh "build/crossings/$bench.$crossing.log" \
      signoff sim "${words[0]}" "$bench" "${words[@]:1}" --samples 0 -j 2 \
      --out "build/crossings/runs/$bench.$crossing"
  done
done
