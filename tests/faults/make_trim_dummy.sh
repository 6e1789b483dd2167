#!/usr/bin/env bash
# ==============================================================================
# make_trim_dummy.sh        Writes the trim-dummy layout fault patch
# ==============================================================================
# Generator of tests/faults/trim_dummy.patch, which is committed.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/integ1_core.py "$work/a/layout/"
sed -E 's/^(    )\.332\.1233\.$/\1.33201233./' layout/integ1_core.py > "$work/b/layout/integ1_core.py"
{
  printf 'Deliberate test bug: the inner dummy of the trim map is typed as a unit of\n'
  printf 'bit 0, so bit 0 is drawn with two units on each side. The map still passes\n'
  printf 'its centroid check. Written by tests/faults/make_trim_dummy.sh.\n\n'
  (cd "$work" && diff -u a/layout/integ1_core.py b/layout/integ1_core.py | sed -E '1,2s/\t.*$//') || true
} > tests/faults/trim_dummy.patch
rm -rf "$work"
grep -q '^+    \.33201233\.$' tests/faults/trim_dummy.patch || { echo "the trim map row was not found"; exit 1; }
