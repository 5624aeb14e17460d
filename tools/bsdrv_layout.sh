#!/bin/bash
# Draws og_bsdrv_n with gen/block.tcl and runs signoff drc and lvs on it alone.
set -euo pipefail
cd "$(dirname "$0")/.."

cell=og_bsdrv_n
folder=build/bsdrv_layout
config=$folder/$cell.toml
mkdir -p "$folder"
rm -f "build/gds/$cell.gds" "$config"

# Through make, because gen/netlist.sh removes the netlist first and tests that read it
# run alongside this script.
make --no-print-directory -s build/xschem/$cell.spice
if ! magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        gen/block.tcl $cell < /dev/null > "$folder/block.log" 2>&1 \
        || ! grep -q "^gen/block.tcl: $cell written\$" "$folder/block.log"; then
    tail -n 20 "$folder/block.log"
    echo "bsdrv_layout.sh: $cell was not drawn" >&2
    exit 1
fi
grep -a '^gen/block.tcl' "$folder/block.log"

# A configuration of the driver alone, so that drc and lvs run without the library's other checks.
cat > "$config" <<TOML
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["$cell"]
layout = "build/gds/{cell}.gds"
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "$cell"
row = false
ports = "CLK A Y VDD VSS"
TOML

status=0
signoff run "$config" --only drc,lvs -v > "$folder/signoff.log" 2>&1 || status=$?
cat "$folder/signoff.log"
exit $status
