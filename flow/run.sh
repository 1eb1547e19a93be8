#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:?usage: flow/run.sh WORK_FOLDER [targets]}"
shift
mkdir -p "$work"
work="$(cd "$work" && pwd)"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
