#!/bin/sh
# Chobrel control logic through the ORFS flow
set -eu

# Work in the given folder with the stock Makefile and this folder's config.mk
here=$(cd "$(dirname "$0")" && pwd)
work=$1
shift
mkdir -p "$work"
cd "$work"
exec make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$(pwd)" "$@"
