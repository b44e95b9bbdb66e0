#!/usr/bin/env bash
#----------------------------------------------------------------------
# seq_flow.sh  Sequencer through the stock ORFS flow, then its timing
#----------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/seq_flow}"
cores="${NUM_CORES:-1}"

fail() { echo "seq_flow: $*" >&2; exit 1; }

record=""
case "$#:${1:-}" in
    0:) ;;
    1:--record) record="$root/flow/results.txt" ;;
    *) fail "usage: flow/seq_flow.sh [--record]" ;;
esac

# tools and kit
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME does not hold the ORFS Makefile"
test -n "${PDK_ROOT:-}" && test -d "$PDK_ROOT/ihp-sg13g2" || fail "PDK_ROOT does not hold ihp-sg13g2"
tools="$FLOW_HOME/../tools/install"
openroad="$tools/OpenROAD/bin/openroad"
sta="$tools/OpenROAD/bin/sta"
yosys="$tools/yosys/bin/yosys"
for tool in "$openroad" "$sta" "$yosys" /usr/bin/time; do
    test -x "$tool" || fail "missing tool: $tool"
done
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# fresh run folder
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*.log "$work/time.txt"
results="$work/results/ihp-sg13g2/sequencer/base"
reports="$work/reports/ihp-sg13g2/sequencer/base"
logs="$work/logs/ihp-sg13g2/sequencer/base"

# synthesis to finish
if ! /usr/bin/time -a -o "$work/time.txt" -f "wall %e user %U system %S" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=base NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS flow failed, see $work/flow.log"
fi

# timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    if ! SEQ_CORNER=$corner SEQ_LIBERTY="$liberty" SEQ_NETLIST="$results/6_final.v" \
            SEQ_SPEF="$results/6_final.spef" SEQ_SDC="$root/flow/constraint.sdc" \
            /usr/bin/time -a -o "$work/time.txt" -f "wall %e user %U system %S" \
            "$sta" -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "OpenSTA failed at the $corner corner"
    fi
done

# figures
arguments=(--drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
           --timing "slow=$work/sta_slow.log" --timing "fast=$work/sta_fast.log")
if [ -n "$record" ]; then
    sources="$(git -C "$root" log -1 --format=%h -- rtl/sequencer.sv flow ':!flow/results.txt')"
    if [ -n "$(git -C "$root" status --porcelain -- rtl/sequencer.sv flow ':!flow/results.txt')" ]; then
        sources="$sources with uncommitted changes"
    fi
    arguments+=(--record "$record" --def "$results/6_final.def" --time "$work/time.txt"
                --sources "$sources" --cores "$cores"
                --version "OpenROAD=$("$openroad" -version 2>&1 | head -n 1)"
                --version "OpenSTA=$("$sta" -version 2>&1 | head -n 1)"
                --version "Yosys=$("$yosys" -V 2>&1 | head -n 1)"
                --version "ORFS=no version in FLOW_HOME, Makefile sha256 $(sha256sum "$FLOW_HOME/Makefile" | cut -c 1-12)")
fi
python3 "$root/flow/seq_figures.py" "${arguments[@]}"
