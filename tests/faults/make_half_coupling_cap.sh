#!/usr/bin/env bash
# ==============================================================================
# make_half_coupling_cap.sh Writes the half-Cc fault patch
# ==============================================================================
# Generator of tests/faults/half_coupling_cap.patch, which is committed.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/integ1_core.spice "$work/a/spice/"
sed -E 's/^(xcc_[pn] +xin_[pn] lna_[pn] cap_cmim w=182.5u) l=182.5u +\$.*/\1 l=91.25u                 $ 25 pF/' \
  spice/integ1_core.spice > "$work/b/spice/integ1_core.spice"
{
  printf 'Deliberate test bug: the coupling capacitors are drawn with half their\n'
  printf 'length, so Cc is 25 pF and the high-pass corner doubles to about 16 kHz.\n'
  printf 'Written by tests/faults/make_half_coupling_cap.sh.\n\n'
  (cd "$work" && diff -u a/spice/integ1_core.spice b/spice/integ1_core.spice | sed -E '1,2s/\t.*$//') || true
} > tests/faults/half_coupling_cap.patch
rm -rf "$work"
