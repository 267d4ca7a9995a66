#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build=$root/build/clkgen/timing
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

jobs=${JOBS:-2}
periods=4

# KLU with a 10 ps print step, which also bounds the time step, kept the edges of the extracted cell
# within 0.1 ps of the default solver with 1 ps steps at 1/47 of the cost (doc/feasibility.md);
# SOLVER=default STEP=1p runs that reference
solver=${SOLVER:-klu}
step=${STEP:-10p}
case $solver in
    klu | default) ;;
    *) echo "SOLVER must be klu or default, not $solver" >&2; exit 1 ;;
esac
[[ $step =~ ^[0-9]+(\.[0-9]+)?[pf]$ ]] || { echo "STEP must be a time such as 10p, not $step" >&2; exit 1; }
second_threshold=0.35

# clk reaches a phase through a clock buffer, a flip-flop and the driver, 360 to 690 ps over the corners, so the
# reference edge is the last one at least 200 ps before ph0 rises, which holds for latencies of 200 to 700 ps
least_delay=200e-12

# corners come from benches/corners.txt, or from the table that CORNER_TABLE names; a table that the
# reader refuses stops every mode here
corner_table() {
    python3 "$root/benches/corners.py" "$@"
}
corner_table names > /dev/null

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

# checks a case and its corners, then copies the case's netlists into a fresh folder and prints them
fresh_snapshot() {
    local folder=$1 name=$2 corner
    shift 2
    check_case "$name" || return 1
    check_netlists "$name" || return 1
    for corner in "$@"; do
        corner_entry "$corner" > /dev/null || return 1
    done
    rm -rf "${root:?}/$folder"
    snapshot "$folder" "$name"
}

# MOS section, resistor section, capacitor section and temperature of a corner
corner_entry() {
    corner_table entry "$1"
}

# folder, corner, netlists and seed, then optional probes, a state of the five registers held from t = 0
# with rst_n high, and a clk period; '-' leaves one out
run_one() {
    local folder=$1 corner=$2 clkgen=$3 swpair=$4 seed=$5 probes=${6:--} state=${7:--} period=${8:-500p}
    local entry mos res cap temp
    [ "$probes" = - ] && probes=""
    [ "$state" = - ] && state=""
    [[ $period =~ ^[0-9]+(\.[0-9]+)?p$ ]] || { echo "$folder: the period must be a time in ps such as 450p, not $period" >&2; return 1; }
    if [ -n "$state" ]; then
        python3 "$here/state.py" ic "$state" > /dev/null || return 1
        probes="$probes $(python3 "$here/state.py" probes)"
    fi
    entry=$(corner_entry "$corner") || return 1
    read -r mos res cap temp <<< "$entry"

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
        if [ "$solver" = klu ]; then
            echo ".option klu"
        fi
        if [ -n "$state" ]; then
            python3 "$here/state.py" ic "$state"
        fi
        echo ".include $root/$clkgen"
        echo ".include $root/$swpair"
        echo "$clkgen_line"
        printf "%s" "$load_lines"
    } > "$folder/params.inc"
    {
        printf "corner %s\nclkgen %s\nswpair %s\nseed %s\nsolver %s\nstep %s\nperiod %s\nstate %s\n" \
            "$corner" "$clkgen" "$swpair" "$seed" "$solver" "$step" "$period" "${state:-reset}"
        identities=$(python3 "$root/benches/identity.py" "$root/$clkgen" "$root/$swpair") || return 1
        printf "clkgen_sha256 %s\nswpair_sha256 %s\n" $identities
        if [ -f "$root/$clkgen.source" ]; then
            printf "clkgen_source %s\n" "$(cat "$root/$clkgen.source")"
        fi
        if [ -f "$root/$swpair.source" ]; then
            printf "swpair_source %s\n" "$(cat "$root/$swpair.source")"
        fi
    } > "$folder/netlists"

    # the print step, the clk period, rst_n high from the start for a held state, and the probed nodes
    # in a second file
    awk -v step="$step" -v probes="$probes" -v period="$period" -v state="$state" '
        $1 == "tran" { $2 = step }
        $1 == ".param" && $2 ~ /^period=/ { $2 = "period=" period }
        state != "" && $1 == "vrst" { $0 = "vrst rst_n 0 1.2" }
        { print }
        probes != "" && /^wrdata edges.dat/ { print "wrdata nodes.dat " probes }' "$here/timing.cir" > "$folder/timing.cir"

    local status=0
    TIMEFORMAT='%U %S'
    { time (cd "$folder" && ngspice -b timing.cir > ngspice.log 2>&1) ; } 2> "$folder/cpu.raw" || status=$?
    awk '{printf "%.1f\n", $1 + $2}' "$folder/cpu.raw" > "$folder/cpu"
    if [ "$status" -ne 0 ] || [ ! -s "$folder/edges.dat" ] || { [ -n "$probes" ] && [ ! -s "$folder/nodes.dat" ]; }; then
        echo "$folder: ngspice failed, see ngspice.log" >&2
        return 1
    fi
    if [ -n "$state" ] && ! python3 "$here/state.py" check "$folder/nodes.dat" "$state" 2> "$folder/state.err"; then
        echo "$folder: $(cat "$folder/state.err")" >&2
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
        # CORNERS names corners of the table, the locked ones by default
        selected=${CASES:-prelayout loads}
        names=${CORNERS:-$(corner_table names locked)}
        for name in $selected; do
            check_case "$name"
        done
        for corner in $names; do
            corner_entry "$corner" > /dev/null
        done
        for name in $selected; do
            check_netlists "$name"
        done
        for name in $selected; do
            rm -rf "$build/snapshot/$name"
            pair=$(snapshot "build/clkgen/timing/snapshot/$name" "$name")
            read -r clkgen swpair <<< "$(echo $pair)"
            for corner in $names; do
                echo "$build/${name}_$corner $corner $clkgen $swpair none"
            done
        done | xargs -P "$jobs" -L 1 "$0" one
        for name in $selected; do
            for corner in $names; do
                report "$build/${name}_$corner"
            done
        done | tee "$build/summary_$(echo $selected | tr ' ' '_')$( [ -z "${CORNERS:-}" ] || echo "_$names" | tr ' ' '_').txt"
        ;;

    mc)
        # CASE=extracted samples the extracted cell into mc_extracted
        seeds=${SEEDS:-$(seq 1 30)}
        name=${CASE:-prelayout}
        folder=mc
        [ "$name" = prelayout ] || folder=mc_$name
        mismatch=$(corner_table names mismatch)
        if [ "$(echo $mismatch | wc -w)" -ne 1 ]; then
            echo "the corner table must hold exactly one mismatch corner, not: $mismatch" >&2
            exit 1
        fi
        pair=$(fresh_snapshot "build/clkgen/timing/$folder" "$name" "$mismatch")
        read -r clkgen swpair <<< "$(echo $pair)"
        {
            for seed in $seeds; do
                echo "$build/$folder/seed_$seed $mismatch $clkgen $swpair $seed"
            done
            # the repeat of the first seed shows that a seed fixes the sample
            first=$(echo $seeds | awk '{print $1}')
            echo "$build/$folder/seed_${first}_repeat $mismatch $clkgen $swpair $first"
        } | xargs -P "$jobs" -L 1 "$0" one
        python3 "$here/monte_carlo.py" --out "$build/$folder" $(for seed in $seeds; do echo "$build/$folder/seed_$seed"; done) \
            --repeat "$build/$folder/seed_$(echo $seeds | awk '{print $1}')_repeat" | tee "$build/$folder/summary.txt"
        ;;

    states)
        # the cleared state, two ones, all ones and the one-hot state after reset, held from t = 0 with
        # rst_n high; each must count in fours by the measured periods
        name=${CASE:-extracted}
        names=${CORNERS:-$(corner_table names locked)}
        states=${STATES:-00000 10100 11111 10000}
        pair=$(fresh_snapshot "build/clkgen/timing/states_$name" "$name" $names)
        read -r clkgen swpair <<< "$(echo $pair)"
        for corner in $names; do
            for state in $states; do
                echo "$build/states_$name/${corner}_$state $corner $clkgen $swpair none - $state"
            done
        done | xargs -P "$jobs" -L 1 "$0" one
        for corner in $names; do
            for state in $states; do
                report "$build/states_$name/${corner}_$state"
            done
        done | tee "$build/states_$name/summary.txt"
        ;;

    hold)
        # the time from the retiming clock to each change of dn at the retiming flip-flops
        name=${CASE:-extracted}
        names=${CORNERS:-$(corner_table names locked)}
        pair=$(fresh_snapshot "build/clkgen/timing/hold_$name" "$name" $names)
        read -r clkgen swpair <<< "$(echo $pair)"
        probes=$(python3 "$here/hold.py" probes "$root/$clkgen")
        for corner in $names; do
            echo "$build/hold_$name/$corner $corner $clkgen $swpair none '$probes'"
        done | xargs -P "$jobs" -L 1 "$0" one
        for corner in $names; do
            echo "== $corner"
            python3 "$here/hold.py" measure "$root/$clkgen" "$build/hold_$name/$corner/nodes.dat" || exit 1
        done | tee "$build/hold_$name/summary.txt"
        ;;

    margin)
        # the clk period swept down from 500 ps at one corner; a run counts when edges.py finds four
        # phases in order in each of the last periods
        name=${CASE:-extracted}
        corner=${CORNER:-ss_hot}
        sweep=${PERIODS:-500 475 450 425 400 375 350 325 300}
        pair=$(fresh_snapshot "build/clkgen/timing/margin_$name" "$name" "$corner")
        read -r clkgen swpair <<< "$(echo $pair)"
        for period in $sweep; do
            echo "$build/margin_$name/${corner}_$period $corner $clkgen $swpair none - - ${period}p"
        done | xargs -P "$jobs" -L 1 "$0" one || true
        # a run that edges.py refused did not count; a run that ngspice did not finish stops the sweep
        for period in $sweep; do
            run=$build/margin_$name/${corner}_$period
            if [ -s "$run/edges.txt" ]; then
                echo "$period pass"
            elif [ -s "$run/edges.err" ]; then
                echo "$period fail"
            else
                echo "$run: the simulation did not finish, see ngspice.log" >&2
                exit 1
            fi
        done > "$build/margin_$name/results_$corner.txt"
        python3 "$here/margin.py" "$build/margin_$name/results_$corner.txt" | tee "$build/margin_$name/summary_$corner.txt"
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
        echo "usage: run.sh [corners | mc | states | hold | margin | toggles | unitcap]" >&2
        exit 1
        ;;
esac
