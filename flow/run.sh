#!/bin/sh
# rx_logic through the kit's ORFS flow into build/flow
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${PRAKAL_FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

export TMPDIR=/tmp
export TERM=${TERM:-xterm}
case $TERM in dumb) export TERM=xterm ;; esac

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=${PRAKAL_FLOW_CORES:-3} \
  "$@"
