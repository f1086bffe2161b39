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

# Copy one file and apply a sed edit to the copy
edit() {
    local file=$1
    shift
    cp "a/$file" "b/$file"
    sed -i -E "$@" "b/$file"
    if cmp -s "a/$file" "b/$file"; then
        echo "make_faults: the edit of $file changed nothing" >&2
        exit 1
    fi
}

# Write one patch from the edited copies
write_patch() {
    local out=$1 first=$2 second=$3
    shift 3
    {
        printf '%s\n' "$first" "$second" "Written by tests/faults/make_faults.sh." ""
        for file in "$@"; do
            diff -u "a/$file" "b/$file" \
                | sed -E '1s#^--- ([^ \t]*).*#--- \1#; 2s#^\+\+\+ ([^ \t]*).*#+++ \1#' || true
        done
    } > "$root/tests/faults/$out"
    echo "wrote tests/faults/$out ($*)"
}

edit spice/logbir_core.spice -e 's/^(xm3[a-z] vdd) vd1 /\1 vd2 /' -e 's/^(xm4[a-z] d4) vd2 /\1 vd1 /'
edit layout/logbir_core.py \
    -e 's/^(        "a": mos\(M3, )"vd1"/\1"vd2"/' -e 's/^(        "b": mos\(M4, )"vd2"/\1"vd1"/'
write_patch swapped_diodes.patch \
    "Deliberate test bug: D1 and D2 are swapped at the gates of the M3 and M4 arrays, in the schematic and the layout." \
    "The pair then sees the diode difference with the wrong sign, so Vref falls far below its window." \
    spice/logbir_core.spice layout/logbir_core.py

edit spice/logbir_core.spice -e 's/^(xsource2 )vd1 /\1vd2 /'
edit layout/logbir_core.py -e 's/^SOURCE_ROWS = \["dsssssTsssssd"/SOURCE_ROWS = ["dssssTTsssssd"/'
write_patch moved_source.patch \
    "Deliberate test bug: one of D1's twenty source units is wired to D2, in the schematic and the layout." \
    "D1 and D2 then carry 19 and 3 units, so their current density ratio falls from 10 to about 6.3." \
    spice/logbir_core.spice layout/logbir_core.py

edit spice/logbir_pins.spice -e 's/^(xcoolinv[pn] cool_inverted) cool /\1 vss /'
write_patch dead_range_pin.patch \
    "Deliberate test bug: the range buffer's input is tied to vss instead of the cool pin." \
    "The range units then stay on in both ranges, so the cool pin changes nothing." \
    spice/logbir_pins.spice

edit layout/logbir_core.py \
    -e 's/^(        "3": mos\(TRIM, )"gate3"/\1"gate4"/' -e 's/^(        "4": mos\(TRIM, )"gate4"/\1"gate3"/'
write_patch exchanged_trim_gates.patch \
    "Deliberate test bug: the gate wires of trim bits 3 and 4 are exchanged in the input pair's letter table." \
    "Gate 3 then drives the sixteen bit 4 units and gate 4 the eight bit 3 units, which the core's LVS must refuse." \
    layout/logbir_core.py
