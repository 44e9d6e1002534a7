#!/usr/bin/env bash
# takes rtl/sequencer.sv through the stock openroad flow on sky130hd into OUTDIR,
# then prints route violations and the worst slacks at the slow and fast liberty corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh OUTDIR}")
mkdir -p "$out"
cd "$out"

# abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp TERM=xterm

flow_make() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" LEIRA_ROOT="$root" \
        WORK_HOME="$out" NUM_CORES=1 OR_SEED=1 "$@"
}
if ! flow_make finish > flow.log 2>&1; then
    tail -40 flow.log
    echo "flow: stopped, see $out/flow.log" >&2
    exit 1
fi

results=$out/results/sky130hd/sequencer/base
test -f "$results/6_final.odb" && test -f "$results/6_final.spef"

# each liberty corner alone, the worse of the two at each end of the range
for lib in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    FLOW_RESULTS=$results FLOW_LIB=$lib FLOW_NETLIST=$out/sequencer_cells.v \
        openroad -no_init -exit "$root/flow/report.tcl" > "sta_$lib.log" 2>&1 || { cat "sta_$lib.log"; exit 1; }
done
cd "$root"
python3 -m meas.flow "$out"
