#!/bin/sh
# usage: flow/run.sh RUN_FOLDER [make targets]
set -eu

if [ $# -lt 1 ]; then
  echo "usage: $0 RUN_FOLDER [targets]" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

case "$work/" in
  "$root"/*) echo "run folder $work is inside the repository" >&2; exit 2 ;;
esac

export LANTA_ROOT="$root"
exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "$@"
