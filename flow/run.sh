#!/usr/bin/env bash
# gain_ctrl through the stock OpenROAD flow on sky130hd, with its routing, antenna and slack figures; --update rewrites spice/gain_ctrl_gates.sp
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME names the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT names the process kits}"
export TMPDIR=/tmp

update=0
case "${1:-}" in
    --update) update=1 ;;
    "") ;;
    *) echo "usage: flow/run.sh [--update]" >&2; exit 2 ;;
esac

work=build/flow
results=$work/results/sky130hd/gain_ctrl/base
reports=$work/check
netlist=$work/gain_ctrl_gates.sp
committed=spice/gain_ctrl_gates.sp

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" "$@"
}

corner_lib() {
    local lib
    lib=$(flow -s "print-$1" | sed -n "s/^$1: //p")
    if [ ! -f "$lib" ]; then
        echo "flow: $1 names no Liberty file" >&2
        exit 1
    fi
    echo "$lib"
}

measure() {
    local log=$1 script=$2
    shift 2
    if ! env "$@" RESULTS="$results" REPORT_DIR="$reports" openroad -no_init -exit "$script" > "$reports/$log.log" 2>&1; then
        grep '^flow:\|^Error' "$reports/$log.log" >&2 || tail -n 20 "$reports/$log.log" >&2
        echo "flow: $script failed, see $reports/$log.log" >&2
        exit 1
    fi
}

rm -rf "$work"
mkdir -p "$reports"
slow_lib=$(corner_lib SLOW_LIB_FILES)
fast_lib=$(corner_lib FAST_LIB_FILES)

if ! flow > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# final layout, one corner at a time
measure final flow/final.tcl NETLIST="$netlist"
measure slow flow/timing.tcl CORNER=slow LIB="$slow_lib"
measure fast flow/timing.tcl CORNER=fast LIB="$fast_lib"

# figures
status=0
for figure in route_violations antenna_violations setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns; do
    line=$(grep -h -E "^$figure = -?[0-9]+(\.[0-9]+)?$" "$reports/final.log" "$reports/slow.log" "$reports/fast.log" || true)
    if [ -z "$line" ] || [ "$(wc -l <<< "$line")" -ne 1 ]; then
        echo "flow: no single $figure line in $reports" >&2
        status=1
        continue
    fi
    echo "$line"
done

# the power-down bench simulates the committed netlist, so a stale copy fails here
if [ "$update" = 1 ]; then
    cp "$netlist" "$committed"
elif ! cmp -s "$netlist" "$committed"; then
    echo "flow: $committed is not the netlist of this layout, make logic-gates rewrites it" >&2
    status=1
fi
exit $status
