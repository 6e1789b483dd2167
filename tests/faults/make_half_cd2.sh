#!/usr/bin/env bash
# ==============================================================================
# make_half_cd2.sh          Writes the half-Cd2 fault patch
# ==============================================================================
# Generator of tests/faults/half_cd2.patch, which is committed.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/integ2.spice "$work/a/spice/"
sed -E 's/^(xcd2_[pn] +stop_[pn] +dbot_[pn] +cap_cmim) w=7.25u l=7.25u( +)\$.*/\1 w=5.13u l=5.13u\2$ 40 fF/' \
  spice/integ2.spice > "$work/b/spice/integ2.spice"
{
  printf 'Deliberate test bug: the second integrator'"'"'s DAC capacitor Cd2 is drawn\n'
  printf 'at 40 fF, sized for b2 = a1*a2 instead of 2*a1*a2, so the loop loses its\n'
  printf 'margin against the second integrator. Written by tests/faults/make_half_cd2.sh.\n\n'
  (cd "$work" && diff -u a/spice/integ2.spice b/spice/integ2.spice | sed -E '1,2s/\t.*$//') || true
} > tests/faults/half_cd2.patch
rm -rf "$work"
[ "$(grep -c '^+xcd2_' tests/faults/half_cd2.patch)" = 2 ] || { echo "the Cd2 lines were not found"; exit 1; }
