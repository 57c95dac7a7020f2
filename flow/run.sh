#!/usr/bin/env bash
# ==============================================================================
#  run.sh  stock OpenROAD flow on guilloche_ctrl
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
targets=${*:-finish}

for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is needed" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "run.sh: FLOW_HOME holds no OpenROAD flow" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc can stall under a long temporary path
export TMPDIR=/tmp
export GUILLOCHE_ROOT=$root

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" $targets > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
