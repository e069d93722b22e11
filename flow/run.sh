#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

# The flow's own rules do not depend on the SDC or on this configuration, so every run starts
# from an empty folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# MAKEFLAGS is dropped so that variables given to the project's make do not reach the flow.
started=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow: cmult_seq routed in $(( $(date +%s) - started )) s, log in build/flow/flow.log"
