#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/*.log

orfs() {
    make --no-print-directory -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

fail() {
    echo "flow: $1 failed; see $2" >&2
    tail -n 15 "$2" >&2
    exit 1
}

# FLOW
# The flow runs in the work folder, because extraction writes a file into the current folder.
# ABC hangs under a long TMPDIR.
cd "$work"
TMPDIR=/tmp orfs finish > flow.log 2>&1 || fail "the flow" "$work/flow.log"

# ROUTED FIGURES
orfs run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack > slack.log 2>&1 \
    || fail "reading the routed design" "$work/slack.log"
python3 "$root/flow/figures.py" "$work"
