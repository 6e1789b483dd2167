#!/usr/bin/env bash
# ==============================================================================
# make_long_cascode.sh      Writes the long-cascode fault patch
# ==============================================================================
# Generator of tests/faults/long_cascode.patch, which is committed.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/ota.spice "$work/a/spice/"
sed -E 's/^(xm[56] +out[np] +vcn +fold[pn] +vss +sg13_lv_nmos w=29.52u) l=0.5u(.*)\$.*/\1 l=5u\2$ cascode/' \
  spice/ota.spice > "$work/b/spice/ota.spice"
{
  printf 'Deliberate test bug: the NMOS cascodes of OTA1 are drawn with L = 5 um\n'
  printf 'instead of 0.5 um, so the fold node carries a slow pole and the phase\n'
  printf 'margin of the first integrator falls. Written by tests/faults/make_long_cascode.sh.\n\n'
  (cd "$work" && diff -u a/spice/ota.spice b/spice/ota.spice | sed -E '1,2s/\t.*$//') || true
} > tests/faults/long_cascode.patch
rm -rf "$work"
grep -q '^+xm5 ' tests/faults/long_cascode.patch || { echo "the cascode line was not found"; exit 1; }
