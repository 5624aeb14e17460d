#!/bin/bash
set -euo pipefail

fail() {
    echo "bsdrv_floating.sh: $*" >&2
    exit 1
}

cd "$(dirname "$0")/.."
folder=build/bsdrv_floating
config=$folder/ogbus_floating.toml
copy=tests/cases/og_bsdrv_n_floating_plate/og_bsdrv_n.sch

# NETLIST OF THE COPY
gen/netlist.sh og_bsdrv_n "$copy" "$folder"
grep -q '^XCBOOT plate pa ' "$folder/og_bsdrv_n.spice" || fail "XCBOOT of $copy is not on a plate net of its own"

# CONFIGURATION
# The copy keeps the include of the limits file, which signoff reads from the
# project's root, so the same rows judge the floating plate.
line='schematic = "build/xschem/og_bsdrv_n.spice"'
count=$(grep -cxF "$line" signoff/ogbus.toml || true)
[ "$count" -eq 1 ] || fail "signoff/ogbus.toml holds $count lines '$line', expected 1"
sed "s#^$line\$#schematic = \"$folder/og_bsdrv_n.spice\"#" signoff/ogbus.toml > "$config"

# RUN
# signoff exits 1 when a row is missed, which is what the fault should do, so
# the run is judged by its printed figures instead.
signoff sim "$config" bsdrv_n --schematic -j 2 > "$folder/sim.log" 2>&1 || true
grep -q '^row bsdrv_n_swing, ' "$folder/sim.log" || fail "no bsdrv_n_swing row in $folder/sim.log"
grep -q '^row bsdrv_n_boost, ' "$folder/sim.log" || fail "no bsdrv_n_boost row in $folder/sim.log"
if grep -q 'not measured' "$folder/sim.log"; then
    grep 'not measured' "$folder/sim.log" >&2
    fail "a run gave no figure, see $folder/sim.log"
fi

# TABLE
# One line a run: "bsdrv_n CORNER cload=LOAD: name=value, ..."
awk '
    $1 == "bsdrv_n" && $3 ~ /^cload=/ {
        corner = $2
        load = $3
        sub(/^cload=/, "", load)
        sub(/:$/, "", load)
        delete value
        for (field = 4; field <= NF; field++) {
            pair = $field
            sub(/,$/, "", pair)
            split(pair, part, "=")
            value[part[1]] = part[2]
        }
        for (name in want) {
            if (!(name in value)) {
                print "bsdrv_floating.sh: no " name " for " corner " " load > "/dev/stderr"
                bad = 1
            }
        }
        if (!rows++) {
            print "| Corner | Load | swing_pct (%) | boost_v (V) | peak p2 (V) | peak p3 (V) |"
            print "|---|---|---|---|---|---|"
        }
        printf "| %s | %s | %s | %s | %s | %s |\n", corner, load, value["swing_pct"], value["boost_v"], value["nb_p2"], value["nb_p3"]
    }
    BEGIN {
        want["swing_pct"]
        want["boost_v"]
        want["nb_p2"]
        want["nb_p3"]
    }
    END {
        if (rows != 9) {
            print "bsdrv_floating.sh: " rows + 0 " runs, expected 9" > "/dev/stderr"
            exit 1
        }
        exit bad
    }
' "$folder/sim.log" || fail "the figures in $folder/sim.log are incomplete"
echo
grep '^row ' "$folder/sim.log"
