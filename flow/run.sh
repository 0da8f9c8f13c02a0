#!/bin/sh
# Usage: flow/run.sh WORK_FOLDER
set -eu
test $# -eq 1 || { echo "usage: flow/run.sh WORK_FOLDER" >&2; exit 2; }
test -n "${FLOW_HOME:-}" && test -d "$FLOW_HOME" || { echo "FLOW_HOME is not set" >&2; exit 1; }

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# abc can hang under a long TMPDIR
export TMPDIR=/tmp

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
