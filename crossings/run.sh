#!/bin/sh
# One crossing: each bench once, nominal, on the schematic, one thread, its
# exit status kept beside its log for crossings/table.py.
corner=$1
out=build/crossings/$corner
mkdir -p "$out"
for bench in dc loop rtrim compliance headroom mirror power_up enable isolation psrr; do
    case $bench in
        mirror) config=crossings/akb_mirror_crossings.toml ;;
        *) config=crossings/akabiastree_crossings.toml ;;
    esac
    signoff sim "$config" "$bench" --corner "$corner" --schematic --samples 0 -j 1 \
        --out "$out/$bench" > "$out/$bench.log" 2>&1
    echo $? > "$out/$bench.rc"
done
