#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
shift || true

mkdir -p "$work"
cd "$work"
export SEQ_ROOT=$root TMPDIR=/tmp NUM_CORES=2
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
