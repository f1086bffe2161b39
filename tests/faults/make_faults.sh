#!/usr/bin/env bash
# Planted-fault patches
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/spice" "$work/b/spice" "$work/a/layout" "$work/b/layout"
cp "$root"/spice/*.spice "$work/a/spice/"
cp "$root"/layout/*.py "$work/a/layout/"
cd "$work"

# Write one patch from a sed edit of one file
make_patch() {
    local out=$1 file=$2 first=$3 second=$4
    shift 4
    case $file in
        *.py) file=layout/$file ;;
        *) file=spice/$file ;;
    esac
    cp "a/$file" "b/$file"
    sed -i -E "$@" "b/$file"
    {
        printf '%s\n' "$first" "$second" "Written by tests/faults/make_faults.sh." ""
        diff -u "a/$file" "b/$file" \
            | sed -E '1s#^--- ([^ \t]*).*#--- \1#; 2s#^\+\+\+ ([^ \t]*).*#+++ \1#' || true
    } > "$root/tests/faults/$out"
    echo "wrote tests/faults/$out"
}

make_patch swapped_diodes.patch logbir_core.spice \
    "Deliberate test bug: D1 and D2 are swapped at the gates of the M3 and M4 arrays." \
    "The pair then sees the diode difference with the wrong sign, so Vref falls far below its window." \
    -e 's/^(xm3[a-o] vdd) vd1 /\1 vd2 /' -e 's/^(xm4[a-i] d4) vd2 /\1 vd1 /'
make_patch dead_range_pin.patch logbir_pins.spice \
    "Deliberate test bug: the range buffer's input is tied to vss instead of the cool pin." \
    "The range units then stay on in both ranges, so the cool pin changes nothing." \
    -e 's/^(xcoolinv[pn] cool_inverted) cool /\1 vss /'
make_patch exchanged_trim_gates.patch logbir_core.py \
    "Deliberate test bug: the gate wires of trim bits 3 and 4 are exchanged in the input pair's letter table." \
    "Gate 3 then drives the sixteen bit 4 units and gate 4 the eight bit 3 units, which the core's LVS must refuse." \
    -e 's/^(        "3": mos\(TRIM, )"gate3"/\1"gate4"/' -e 's/^(        "4": mos\(TRIM, )"gate4"/\1"gate3"/'
