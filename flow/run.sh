#!/bin/sh
# ============================================================================
# run.sh   stock OpenROAD flow of the sequencer into one run folder
# ============================================================================
#
#   flow/run.sh RUN_FOLDER [VARIABLE=VALUE ...]

set -eu

if [ $# -lt 1 ]; then
    echo "usage: $0 RUN_FOLDER [VARIABLE=VALUE ...]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
shift

for tool in openroad sta yosys klayout; do
    if ! command -v "$tool" > /dev/null; then
        echo "run.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# The flow runs from the run folder, so that the files its tools leave in the
# working folder stay there and not in FLOW_HOME.
cd "$run"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/sequencer/config.mk" \
    WORK_HOME="$run" \
    NUM_CORES=1 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    "$@" finish
