#!/bin/sh
# run review decks one at a time: run.sh deck.sp ...
set -eu

if [ -z "${PDK_ROOT:-}" ]; then
    echo "run.sh: PDK_ROOT is not set" >&2
    exit 1
fi
netlist="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
if [ ! -r "$netlist" ]; then
    echo "run.sh: cannot read $netlist" >&2
    exit 1
fi
if [ $# -eq 0 ]; then
    echo "usage: run.sh deck.sp ..." >&2
    exit 1
fi

for deck in "$@"; do
    if [ ! -r "$deck" ]; then
        echo "run.sh: cannot read $deck" >&2
        exit 1
    fi
    name=$(basename "$deck" .sp)
    folder=$(mktemp -d "/tmp/review.$name.XXXXXX")
    sed "s|@PDK_ROOT@|$PDK_ROOT|g" "$deck" > "$folder/deck.sp"

    # only the instantiated subcircuits, because the whole netlist parses slowly
    : > "$folder/cells.spice"
    for cell in $(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' "$deck" | sort -u); do
        awk -v cell="$cell" '$1 == ".subckt" && $2 == cell { keep = 1 }
            keep { print }
            keep && $1 == ".ends" { exit }' "$netlist" > "$folder/subckt.tmp"
        if [ ! -s "$folder/subckt.tmp" ]; then
            echo "run.sh: $cell not found in $netlist" >&2
            exit 1
        fi
        cat "$folder/subckt.tmp" >> "$folder/cells.spice"
    done
    rm -f "$folder/subckt.tmp"

    if ! (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1); then
        echo "run.sh: ngspice failed on $deck, log in $folder/ngspice.log" >&2
        exit 1
    fi

    # every .measure must print one value
    : > "$folder/measures.txt"
    for measure in $(awk 'tolower($1) == ".measure" { print tolower($3) }' "$deck"); do
        if ! grep -i "^$measure *= *[-+0-9]" "$folder/ngspice.log" >> "$folder/measures.txt"; then
            echo "run.sh: $deck gave no value for $measure, log in $folder/ngspice.log" >&2
            exit 1
        fi
    done
    if grep -qi 'failed\|error' "$folder/ngspice.log"; then
        echo "run.sh: ngspice reported an error on $deck, log in $folder/ngspice.log" >&2
        exit 1
    fi
    echo "$name"
    cat "$folder/measures.txt"
done
