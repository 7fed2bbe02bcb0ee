#!/usr/bin/env bash
# usage: flow/run.sh RUN_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

config="$(cd "$(dirname "$0")" && pwd)/config.mk"
mkdir -p "$1"
work="$(cd "$1" && pwd)"

# make runs in the run folder, so nothing is written under FLOW_HOME
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-3}" finish
