#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# every run starts afresh
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cat > "$work/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(TRIM_LOGIC_SDC)
repair_timing_helper
detailed_placement
TCL

# ORFS runs its Python helpers through env python3 and needs PyYAML, which a virtualenv lacks,
# so virtualenvs are taken off PATH.
path=
IFS=: read -ra dirs <<< "$PATH"
for dir in "${dirs[@]}"; do
    [ -e "$dir/../pyvenv.cfg" ] || path+="${path:+:}$dir"
done

# the flow's own 'make lvs' fails as installed (pin count mismatch in the kit's CDL), so it is left out
PATH=$path make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    POST_CTS_TCL="$work/post_cts.tcl" synth floorplan place cts route finish
