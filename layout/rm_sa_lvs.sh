#!/bin/sh
# rm_sa against its schematic in the kit's KLayout LVS deck
set -u
cd "$(dirname "$0")/.." || exit 2

gds=build/layout/rm_sa.gds
out=build/lvs
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
if [ ! -f "$gds" ]; then
    echo "rm_sa LVS: no layout at $gds; run layout/rm_sa.py first" >&2
    exit 2
fi
if [ ! -f "$deck" ]; then
    echo "rm_sa LVS: no deck at $deck" >&2
    exit 2
fi
rm -rf "$out"
mkdir -p "$out"

# The deck reads kit transistors as M elements and does not know ';' comments.
sed -e 's/;.*$//' -e 's/^X\([^ ]* [^ ]* [^ ]* [^ ]* [^ ]* sg13_lv_[np]mos \)/M\1/' cells/rm_sa.spice > "$out/rm_sa.cdl"

python3 "$deck" --layout="$gds" --netlist="$out/rm_sa.cdl" --topcell=rm_sa --run_mode=deep \
    --run_dir="$out/run" > "$out/lvs.log" 2>&1
status=$?
verdict=$(grep -o 'Comparison mode: [A-Z]* ([a-z ]*)' "$out/lvs.log" | tail -n 1)
echo "rm_sa LVS: ${verdict:-no verdict from the deck}; log in $out/lvs.log"
if [ "$status" -ne 0 ] || [ "$verdict" != "Comparison mode: PASS (netlists match)" ]; then
    exit 1
fi
