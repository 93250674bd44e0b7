#!/usr/bin/env bash
# The project's test command: unit tests, a fresh tt build from an empty cache, sign-off, the pending list.
set -euo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=${TMPDIR:-/tmp}

# CI builds here, never in build/, which holds a user's own cache and Liberty
build=.ci/build

step() {
    local name=$1
    shift
    local start=$SECONDS status=0
    "$@" || status=$?
    echo "step $name: $((SECONDS - start)) s, exit $status" | tee -a "$build/steps.txt"
    return "$status"
}

rm -rf "$build"
mkdir -p "$build"

step pytest python -m pytest -q
step sweep ivex sweep macro/macro.yaml --corner tt --build "$build"
step liberty ivex emit --liberty --corner tt --build "$build"

# print the pending list even when sign-off fails
signoff_status=0
step signoff signoff run signoff/ivex_drv4.toml -D build="$build" || signoff_status=$?
echo
echo "pending list (signoff/pending):"
pending_status=0
ivex pending signoff/pending || pending_status=$?

[ "$signoff_status" = 0 ] || { echo "test: signoff run failed" >&2; exit 1; }
[ "$pending_status" = 0 ] || { echo "test: the pending list is unreadable or parks an accuracy gate" >&2; exit 1; }
echo "test: all steps passed"
