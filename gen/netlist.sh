#!/bin/bash
set -euo pipefail

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# A copy of a cell's schematic (a fault case) can be given with a folder of its
# own for the netlist, because xschem names the netlist after the schematic file.
[ $# -eq 1 ] || [ $# -eq 3 ] || { echo "usage: gen/netlist.sh CELL [SCHEMATIC FOLDER]" >&2; exit 2; }
cell=$1
schematic=cells/$cell/$cell.sch
folder=build/xschem
if [ $# -eq 3 ]; then
    schematic=$(realpath -m "$2")
    folder=$(realpath -m "$3")
fi

cd "$(dirname "$0")/.."
root=$PWD
netlist=$folder/$cell.spice

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$schematic" ] || fail "$schematic not found"
[ "$(basename "$schematic")" = "$cell.sch" ] || fail "$schematic is not named $cell.sch"

# RUN XSCHEM
# xschem creates $HOME/.xschem at start-up, and a run that loses that race to a
# parallel one exits 1, so the folder is made here first.
mkdir -p build/xschem/home/.xschem build/xschem/tmp "$folder"
rm -f "$netlist"

# HOME points under build/, because xschem writes .xschem/recent_files and a copy of its xschemrc there on every run.
# TMPDIR and XSCHEM_TMP_DIR point under build/ too, because Tcl and xschem otherwise put scratch files in /tmp.
# Undo is kept in memory, because xschem names disk undo folders from the clock second and runs started together (make -j) collide and crash.
if ! HOME=$root/build/xschem/home TMPDIR=$root/build/xschem/tmp PDK=ihp-sg13g2 \
    xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
        --preinit 'set top_is_subckt 1' \
        --tcl "set undo_type memory; set XSCHEM_TMP_DIR {$root/build/xschem/tmp}" \
        -o "$folder" "$schematic"; then
    fail "xschem failed on $schematic"
fi

# CHECK NETLIST
[ -s "$netlist" ] || fail "xschem wrote no $netlist"

# A bad netlist is removed so that no later step picks it up.
if grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2
    rm -f "$netlist"
    fail "$schematic uses a symbol that was not found"
fi

count=$(grep -c "^\.subckt $cell\( \|$\)" "$netlist" || true)
if [ "$count" -ne 1 ]; then
    rm -f "$netlist"
    fail "$netlist holds $count .subckt $cell lines, expected 1"
fi
