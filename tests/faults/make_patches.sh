#!/usr/bin/env bash
# Writes the two source faults of signoff/sib_ldo.toml from the sized design; run again after make size.
set -euo pipefail
cd "$(dirname "$0")/../.."
design=designs/sib_ldo.toml
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

side=$(sed -n '/^\[c_c\]/,/^\[/s/^width = //p' "$design")
quarter=$(python3 -c "print(f'{round($side / 2 / 0.005) * 0.005:.3f}'.rstrip('0').rstrip('.'))")
sed '/^\[c_c\]/,/^\[/{s/^width = .*/width = '"$quarter"'/;s/^length = .*/length = '"$quarter"'/}' "$design" > "$work/quarter"
{
    echo "Deliberate test bug: C_c cut to a quarter of its area (each side halved, $side to $quarter um),"
    echo "for the spec:phase_margin fault of signoff/sib_ldo.toml. Written by tests/faults/make_patches.sh."
    echo
    diff -u --label a/$design --label b/$design "$design" "$work/quarter" || true
} > tests/faults/miller_quarter.patch

sed '/^\[ladder\]/,/^\[/s/^tap = .*/tap = 5/' "$design" > "$work/tap"
{
    echo "Deliberate test bug: the reference taken at 5/9 of the ladder in place of 6/9, for the spec:vout"
    echo "fault of signoff/sib_ldo.toml. Written by tests/faults/make_patches.sh."
    echo
    diff -u --label a/$design --label b/$design "$design" "$work/tap" || true
} > tests/faults/tap_five_ninths.patch
