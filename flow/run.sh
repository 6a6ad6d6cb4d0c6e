#!/usr/bin/env bash
# ==============================================================================
# run.sh   Stock OpenROAD flow of the conversion logic
# ==============================================================================
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "$1")
mkdir -p "$work"

export TMPDIR=/tmp
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
