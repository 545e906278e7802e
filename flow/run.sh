#!/usr/bin/env bash
# ==============================================================================
# run.sh    OpenROAD flow of the controller into build/flow
# ==============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not hold the OpenROAD flow (${FLOW_HOME:-unset})" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-}/sky130A" ]; then
    echo "error: the sky130A kit is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    exit 1
fi

mkdir -p "$work"
work="$(cd "$work" && pwd)"
cd "$work"

# The router and the pin access search spend much of their time in glibc's
# allocator, and a deep per-thread cache cuts their run time by about a third.
# The cache changes no result.
export GLIBC_TUNABLES="${GLIBC_TUNABLES:+$GLIBC_TUNABLES:}glibc.malloc.tcache_count=65535:glibc.malloc.tcache_max=1032"

# The flow runs from the work folder, so the files that its tools leave in
# the current folder stay there. make lvs is left out because it fails on
# the flow as installed.
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish
