#!/usr/bin/env bash
# The logic through the stock OpenROAD flow at FLOW_HOME, in a run folder (default build/flow)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the stock flow folder}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
for tool in yosys openroad klayout; do
    command -v $tool >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# make starts in the run folder rather than in FLOW_HOME, so that nothing the tools write in the
# folder they start in lands in the flow's installation; WORK_HOME puts every result there too.
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" LOGIC_ROOT="$root" all
