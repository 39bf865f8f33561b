#!/bin/sh
set -eu

root=$(pwd)
work=$(realpath -m "$1")
shift
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs under a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=xterm

exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
