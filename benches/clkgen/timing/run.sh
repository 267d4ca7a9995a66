#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build=$root/build/clkgen/timing
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

jobs=${JOBS:-2}
periods=4
second_threshold=0.35

# clk reaches a phase through a clock buffer, a flip-flop and the driver, 370 to 570 ps over the corners, so the
# reference edge is the last one at least 200 ps before ph0 rises, which holds for latencies of 200 to 700 ps
least_delay=200e-12

# corner, MOS library, resistor library, capacitor library, temperature
corners="tt:mos_tt:res_typ:cap_typ:27 ss_hot:mos_ss:res_wcs:cap_wcs:85 ff_cold:mos_ff:res_bcs:cap_bcs:-40"
monte_carlo="tt_mismatch:mos_tt_mismatch:res_typ:cap_typ:27"

# netlists, relative to the repository root
schematic_clkgen=build/xschem/np_clkgen.spice
hand_clkgen=benches/clkgen/sizing/np_clkgen_hand.spice
extracted_clkgen=build/extracted/np_clkgen.spice
cell_swpair=build/np4/np_swpair.spice
extracted_swpair=build/extracted/np_swpair.spice

# the schematic netlist replaces the hand-written one as soon as it exists, and PRELAYOUT overrides both
prelayout_clkgen() {
    if [ -n "${PRELAYOUT:-}" ]; then
        echo "$PRELAYOUT"
    elif [ -s "$root/$schematic_clkgen" ]; then
        echo "$schematic_clkgen"
    else
        echo "$hand_clkgen"
    fi
}

# case: np_clkgen netlist and np_swpair netlist
netlists() {
    case $1 in
        prelayout) echo "$(prelayout_clkgen) $cell_swpair" ;;
        loads) echo "$(prelayout_clkgen) $extracted_swpair" ;;
        extracted) echo "$extracted_clkgen $extracted_swpair" ;;
        hand) echo "$hand_clkgen $cell_swpair" ;;
        *) return 1 ;;
    esac
}

remedy() {
    case $1 in
        "$cell_swpair") echo ", run make cells from the repository root" ;;
        "$extracted_swpair") echo ", run make cells, then signoff extract signoff/np4.toml np_swpair from the repository root" ;;
        "$extracted_clkgen") echo ", run signoff extract signoff/np4.toml np_clkgen from the repository root once np_clkgen has a layout" ;;
    esac
}

check_case() {
    if ! netlists "$1" > /dev/null; then
        echo "CASES: no case named $1" >&2
        return 1
    fi
}

check_netlists() {
    local name=$1 netlist
    for netlist in $(netlists "$name"); do
        if [ ! -s "$root/$netlist" ]; then
            echo "$name: $netlist is missing$(remedy "$netlist")" >&2
            return 1
        fi
    done
}

# later edits of a source netlist cannot reach runs that are still waiting, so every invocation works on copies
snapshot() {
    local folder=$1 name=$2 netlist target
    mkdir -p "$root/$folder"
    for netlist in $(netlists "$name"); do
        target=$folder/${name}_$(basename "$netlist")
        cp "$root/$netlist" "$root/$target"
        echo "$netlist" > "$root/$target.source"
        echo "$target"
    done
}

corner_entry() {
    local name=$1 entry
    for entry in $corners $monte_carlo; do
        if [ "${entry%%:*}" = "$name" ]; then
            echo "$entry"
            return 0
        fi
    done
    echo "no corner named $name" >&2
    return 1
}

run_one() {
    local folder=$1 corner=$2 clkgen=$3 swpair=$4 seed=$5 probes=${6:-}
    local entry mos res cap temp
    entry=$(corner_entry "$corner")
    IFS=: read -r _ mos res cap temp <<< "$entry"

    local clkgen_line load_lines="" phase line
    clkgen_line=$(python3 "$here/instance.py" "$root/$clkgen" np_clkgen x1 \
        clk=clk rst_n=rst_n ph0=ph0 ph1=ph1 ph2=ph2 ph3=ph3 vdd=vdd vss=0)
    for phase in 0 1 2 3; do
        line=$(python3 "$here/instance.py" "$root/$swpair" np_swpair xl$phase \
            com=com$phase cap=cap$phase out=out$phase ph=ph$phase vss=0)
        load_lines="$load_lines$line
"
    done

    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    echo "set num_threads=1" >> "$folder/.spiceinit"

    {
        echo ".lib cornerMOSlv.lib $mos"
        echo ".lib cornerRES.lib $res"
        echo ".lib cornerCAP.lib $cap"
        echo ".temp $temp"
        if [ "$seed" != none ]; then
            echo ".option seed=$seed"
        fi
        echo ".include $root/$clkgen"
        echo ".include $root/$swpair"
        echo "$clkgen_line"
        printf "%s" "$load_lines"
    } > "$folder/params.inc"
    {
        printf "corner %s\nclkgen %s\nswpair %s\nseed %s\n" "$corner" "$clkgen" "$swpair" "$seed"
        printf "clkgen_sha256 %s\nswpair_sha256 %s\n" "$(sha256sum < "$root/$clkgen" | cut -c1-16)" \
            "$(sha256sum < "$root/$swpair" | cut -c1-16)"
        if [ -f "$root/$clkgen.source" ]; then
            printf "clkgen_source %s\n" "$(cat "$root/$clkgen.source")"
        fi
        if [ -f "$root/$swpair.source" ]; then
            printf "swpair_source %s\n" "$(cat "$root/$swpair.source")"
        fi
    } > "$folder/netlists"

    # node voltages for the toggle count go to a second file
    local deck=$here/timing.cir
    if [ -n "$probes" ]; then
        deck=$folder/timing.cir
        awk -v probes="$probes" '{print} /^wrdata edges.dat/ {print "wrdata nodes.dat " probes}' "$here/timing.cir" > "$deck"
    fi

    local status=0
    TIMEFORMAT='%U %S'
    { time (cd "$folder" && ngspice -b "$deck" > ngspice.log 2>&1) ; } 2> "$folder/cpu.raw" || status=$?
    awk '{printf "%.1f\n", $1 + $2}' "$folder/cpu.raw" > "$folder/cpu"
    if [ "$status" -ne 0 ] || [ ! -s "$folder/edges.dat" ]; then
        echo "$folder: ngspice failed, see ngspice.log" >&2
        return 1
    fi
    if ! python3 "$here/../edges.py" "$folder/edges.dat" --periods "$periods" --least-delay "$least_delay" \
        --second-threshold "$second_threshold" --supply "i(vdd)" --csv "$folder/edges.csv" \
        > "$folder/edges.txt" 2> "$folder/edges.err"; then
        echo "$folder: $(cat "$folder/edges.err")" >&2
        return 1
    fi
    echo "$(basename "$folder") done in $(cat "$folder/cpu") s of CPU"
}

report() {
    local folder=$1
    echo "== $(basename "$folder")"
    cat "$folder/netlists"
    echo "cpu_s = $(cat "$folder/cpu")"
    cat "$folder/edges.txt"
    echo
}

case ${1:-corners} in
    one)
        shift
        run_one "$@"
        ;;

    corners)
        selected=${CASES:-prelayout loads}
        for name in $selected; do
            check_case "$name"
        done
        for name in $selected; do
            check_netlists "$name"
        done
        for name in $selected; do
            rm -rf "$build/snapshot/$name"
            pair=$(snapshot "build/clkgen/timing/snapshot/$name" "$name")
            read -r clkgen swpair <<< "$(echo $pair)"
            for entry in $corners; do
                echo "$build/${name}_${entry%%:*} ${entry%%:*} $clkgen $swpair none"
            done
        done | xargs -P "$jobs" -L 1 "$0" one
        for name in $selected; do
            for entry in $corners; do
                report "$build/${name}_${entry%%:*}"
            done
        done | tee "$build/summary_$(echo $selected | tr ' ' '_').txt"
        ;;

    mc)
        seeds=${SEEDS:-$(seq 1 30)}
        check_netlists prelayout
        rm -rf "$build/mc"
        pair=$(snapshot build/clkgen/timing/mc prelayout)
        read -r clkgen swpair <<< "$(echo $pair)"
        {
            for seed in $seeds; do
                echo "$build/mc/seed_$seed tt_mismatch $clkgen $swpair $seed"
            done
            # the repeat of the first seed shows that a seed fixes the sample
            first=$(echo $seeds | awk '{print $1}')
            echo "$build/mc/seed_${first}_repeat tt_mismatch $clkgen $swpair $first"
        } | xargs -P "$jobs" -L 1 "$0" one
        python3 "$here/monte_carlo.py" --out "$build/mc" $(for seed in $seeds; do echo "$build/mc/seed_$seed"; done) \
            --repeat "$build/mc/seed_$(echo $seeds | awk '{print $1}')_repeat" | tee "$build/mc/summary.txt"
        ;;

    toggles)
        check_netlists prelayout
        rm -rf "$build/snapshot/toggles"
        pair=$(snapshot build/clkgen/timing/snapshot/toggles prelayout)
        read -r clkgen swpair <<< "$(echo $pair)"
        probes=$(python3 "$here/hand_current.py" "$root/$clkgen" "$root/$swpair" --probes)
        run_one "$build/toggles" tt "$clkgen" "$swpair" none "$probes"
        python3 "$here/hand_current.py" "$root/$clkgen" "$root/$swpair" --toggles "$build/toggles/nodes.dat" \
            | tee "$build/toggles/toggles.txt"
        ;;

    unitcap)
        folder=$build/unitcap
        rm -rf "$folder"
        mkdir -p "$folder"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
        echo "set num_threads=1" >> "$folder/.spiceinit"
        (cd "$folder" && ngspice -b "$here/unitcap.cir" > ngspice.log 2>&1)
        grep '^q_' "$folder/ngspice.log" | tee "$folder/unitcap.txt"
        test -s "$folder/unitcap.txt"
        ;;

    *)
        echo "usage: run.sh [corners | mc | toggles | unitcap]" >&2
        exit 1
        ;;
esac
