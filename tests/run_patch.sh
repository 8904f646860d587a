#!/bin/sh
# ----------------------------------------------------------------------
# run_patch.sh  one bench on a copy carrying a deliberate test bug
# ----------------------------------------------------------------------
# usage: tests/run_patch.sh PATCH BENCH CORNER [signoff sim options]
# The copy lives in a temporary folder; the project itself is never patched.

set -eu

if [ $# -lt 3 ]; then
    echo "usage: tests/run_patch.sh PATCH BENCH CORNER [signoff sim options]" >&2
    exit 2
fi
patch_file=$(realpath "$1")
bench=$2
corner=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)

copy=$(mktemp -d "${TMPDIR:-/tmp}/vasram-patch.XXXXXX")
trap 'rm -rf "$copy"' EXIT

cd "$root"
git ls-files -z | xargs -0 cp --parents -t "$copy"
cd "$copy"
patch -p1 --no-backup-if-mismatch < "$patch_file"
make cosim layout > build.log 2>&1
signoff sim signoff/vasram.toml "$bench" --corner "$corner" "$@"
