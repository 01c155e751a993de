#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
[ $# -eq 0 ] && set -- finish
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
