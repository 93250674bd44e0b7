#!/usr/bin/env bash
# The project's test command: unit tests, a fresh tt build from an empty cache, then sign-off.
set -euo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=${TMPDIR:-/tmp}

step() {
    local name=$1
    shift
    local start=$SECONDS
    "$@"
    echo "step $name: $((SECONDS - start)) s" | tee -a build/steps.txt
}

rm -rf build
mkdir -p build

step pytest python -m pytest -q
step sweep ivex sweep macro/macro.yaml --corner tt
step liberty ivex emit --liberty --corner tt
step signoff signoff run signoff/ivex_drv4.toml

echo
echo "pending list:"
ivex pending signoff/pending
