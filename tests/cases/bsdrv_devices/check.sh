#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../../.."

cell=bsdrv_devices
folder=build/$cell
config=$folder/$cell.toml
mkdir -p "$folder"
rm -f "$folder/$cell.gds" "$config"

# DRAW
if ! magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        tests/cases/$cell/draw.tcl tests/cases/$cell/$cell.spice "$folder" < /dev/null > "$folder/draw.log" 2>&1 \
        || ! grep -q "^draw.tcl: $cell written\$" "$folder/draw.log"; then
    tail -n 20 "$folder/draw.log"
    echo "check.sh: $cell was not drawn" >&2
    exit 1
fi
grep -a '^draw.tcl' "$folder/draw.log"

# SIGNOFF
# A configuration of this cell alone, kept under build/ because the cell is no part of the library
cat > "$config" <<TOML
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["$cell"]
layout = "$folder/{cell}.gds"
schematic = "tests/cases/$cell/{cell}.spice"

[[cell]]
name = "$cell"
row = false
ports = "ND NG NS PD PG PS PW CT CB QC QB QE VSS"
TOML

status=0
signoff run "$config" --only drc,lvs -v > "$folder/signoff.log" 2>&1 || status=$?
cat "$folder/signoff.log"
for check in drc lvs; do
    grep -q "^PASS  $check " "$folder/signoff.log" || { echo "check.sh: $check did not pass" >&2; exit 1; }
done
exit $status
