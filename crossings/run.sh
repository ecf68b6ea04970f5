#!/bin/sh
# One crossing: each bench once, nominal, one thread, on the extracted leaves
# (the headroom bench on the schematic, because it probes devices by their
# schematic names), its exit status kept beside its log for crossings/table.py.
corner=$1
shift
benches=${*:-$(python3 crossings/table.py --benches)}
out=build/crossings/$corner
mkdir -p "$out"
for bench in $benches; do
    netlist=
    case $bench in
        mirror) config=crossings/akb_mirror_crossings.toml ;;
        opamp) config=crossings/akb_opamp_crossings.toml ;;
        follower) config=crossings/akb_follower_crossings.toml ;;
        bias_alone) config=crossings/akb_bias_crossings.toml ;;
        enable_alone) config=crossings/akb_enable_crossings.toml ;;
        headroom) config=crossings/akabiastree_crossings.toml; netlist=--schematic ;;
        *) config=crossings/akabiastree_crossings.toml ;;
    esac
    signoff sim "$config" "$bench" --corner "$corner" $netlist --samples 0 -j 1 \
        --out "$out/$bench" > "$out/$bench.log" 2>&1
    echo $? > "$out/$bench.rc"
done
