#!/bin/bash
set -euo pipefail

fail() {
    echo "picture.sh: $*" >&2
    exit 1
}

[ $# -eq 2 ] || { echo "usage: gen/picture.sh CELL OUTPUT.svg" >&2; exit 2; }
cell=$1
output=$2

cd "$(dirname "$0")/.."
root=$PWD
schematic=cells/$cell/$cell.sch
scratch=build/picture

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$schematic" ] || fail "$schematic not found"
case $output in
    *.svg) ;;
    *) fail "$output: only SVG is written, because xschem needs an X display for PNG" ;;
esac

# RUN XSCHEM
mkdir -p $scratch/home/.xschem $scratch/tmp "$(dirname "$output")"
rm -f "$output" $scratch/$cell.svg $scratch/$cell.missing

# Same environment as gen/netlist.sh, with the light colour scheme for a white page.
# xschem draws a symbol that it cannot find as an empty box and says nothing, so every
# symbol's file is looked up first and the missing ones are listed.
if ! HOME=$root/$scratch/home TMPDIR=$root/$scratch/tmp PDK=ihp-sg13g2 \
    xschem -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
        --tcl "set undo_type memory; set dark_colorscheme 0; set XSCHEM_TMP_DIR {$root/$scratch/tmp}" \
        --command "set missing [open {$root/$scratch/$cell.missing} w]
            foreach symbol [xschem symbols] {
                if {![file exists [abs_sym_path [lindex \$symbol 1]]]} {puts \$missing [lindex \$symbol 1]}
            }
            close \$missing
            xschem print svg {$root/$scratch/$cell.svg} 1800 1200
            exit" \
        "$schematic" > $scratch/$cell.log 2>&1; then
    cat $scratch/$cell.log >&2
    fail "xschem failed on $schematic"
fi

# CHECK PICTURE
# xschem exits 0 when it cannot write the file, so the files themselves are checked.
[ -f $scratch/$cell.missing ] || fail "xschem did not list the symbols of $schematic"
if [ -s $scratch/$cell.missing ]; then
    rm -f $scratch/$cell.svg
    fail "$schematic uses symbols that were not found: $(tr '\n' ' ' < $scratch/$cell.missing)"
fi
[ -s $scratch/$cell.svg ] || { cat $scratch/$cell.log >&2; fail "xschem wrote no picture of $schematic"; }
tail -n 1 $scratch/$cell.svg | grep -q '^</svg>$' || fail "$scratch/$cell.svg is cut short"
mv $scratch/$cell.svg "$output"
