#!/usr/bin/env bash
# Offset search through the stock flow

set -euo pipefail

if [[ $# -lt 1 || $# -gt 2 ]]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER [synth]" >&2
    exit 2
fi
out=$(realpath -m "$1")
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

case $out/ in
    "$FLOW_HOME"/*) echo "run.sh: the output folder must lie outside $FLOW_HOME" >&2; exit 2 ;;
esac
# Start from an empty run, because the flow's own rules miss a change to this configuration.
rm -rf "$out"/{results,logs,reports,objects}
mkdir -p "$out"
flow=(make --no-print-directory -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk"
      FLOW_HOME="$FLOW_HOME" WORK_HOME="$out" NUM_CORES=2)

# synthesis alone
if [[ ${2:-} == synth ]]; then
    echo "run.sh: synthesising into $out"
    "${flow[@]}" synth
    exit 0
elif [[ -n ${2:-} ]]; then
    echo "run.sh: unknown step '$2'" >&2
    exit 2
fi

# synthesis to routed and filled layout
echo "run.sh: running the flow into $out"
"${flow[@]}"

# timing at both corners
echo "run.sh: timing the routed design"
"${flow[@]}" run RUN_SCRIPT="$here/timing.tcl" RUN_LOG_NAME_STEM=timing
