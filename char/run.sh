#!/bin/bash
# Run as: char/run.sh FOLDER (holding deck.sp); writes FOLDER/deck.out
folder=$1
base=$(cd "$(dirname "$0")/.." && pwd)/build/char
cd "$folder" || exit 1
SPICE_USERINIT_DIR=$base ngspice -b deck.sp > deck.out.part 2>&1
status=$?
if [ $status -ne 0 ] || ! grep -q '^result done' deck.out.part; then
    echo "char/run.sh: ngspice failed in $folder (exit $status)" >&2
    tail -n 5 deck.out.part >&2
    exit 1
fi
mv deck.out.part deck.out
