#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "run.sh: PDK_ROOT does not hold the sky130A standard-cell Liberty" >&2
    exit 1
fi

mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow's make rules do not see a change of RTL or constraints, so every run starts afresh.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
