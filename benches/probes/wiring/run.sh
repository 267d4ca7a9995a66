#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build=$root/build/probes/wiring
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

# 4 (R + Ron) C is about 44 ns at code 4, so 240 settling periods are 11 time constants
settle=240
window=20
periods=10
step=1p
jobs=${JOBS:-4}

# case, extra capacitance on com, extra capacitance on out, switches, load on out
cases="a:0:0:kit:10f b:50f:0:kit:10f c:0:50f:kit:10f d:50f:50f:kit:10f e:5f:5f:kit:10f f:4f:4f:kit:10f"
cases="$cases prelayout:0:0:cell:10f layout:0:0:extracted:10f ideal:0:0:ideal:0"
# the parts of the layout case: edited copies of the two np_swpair netlists, and a wrong read phase
cases="$cases novtile_pre_layout0:0:0:novtile_pre_layout0:10f extracted_bare:0:0:extracted_bare:10f"
cases="$cases novtile_wired:0:0:novtile_wired:10f ideal_next:0:0:ideal_next:0"
drives="cos:90 negcos:-90 sin:0"

# the step check reruns cases at a finer step in a folder of its own
if [ -n "${STEP:-}" ]; then
    step=$STEP
    build=$build/step_$STEP
fi

if [ -n "${CASES:-}" ]; then
    selected=""
    for name in $CASES; do
        match=""
        for entry in $cases; do
            if [ "${entry%%:*}" = "$name" ]; then
                match=$entry
            fi
        done
        if [ -z "$match" ]; then
            echo "CASES: no case named $name" >&2
            exit 1
        fi
        selected="$selected $match"
    done
    cases=$selected
fi

# np_swpair netlists, relative to the repository root
cell_netlist=build/np4/np_swpair.spice
extracted_netlist=build/extracted/np_swpair.spice
split=${build#"$root"/}/split

check_netlist() {
    local name=$1 switches=$2
    local netlist remedy
    case $switches in
        cell) netlist=$cell_netlist remedy="make cells" ;;
        extracted) netlist=$extracted_netlist remedy="make cells, then signoff extract signoff/np4.toml np_swpair" ;;
        novtile_* | extracted_*)
            check_netlist "$name" cell && check_netlist "$name" extracted
            return
            ;;
        *) return 0 ;;
    esac
    if [ ! -s "$root/$netlist" ]; then
        echo "$name: $netlist is missing, run $remedy from the repository root" >&2
        return 1
    fi
}

# the novtile netlist with pre_layout=0, the extracted one without its wiring capacitors, and the novtile
# netlist with them
write_split() {
    local folder=$root/$split
    mkdir -p "$folder"
    awk '$1 ~ /^[Xx]/ { $0 = $0 " pre_layout=0" } { print }' "$root/$cell_netlist" > "$folder/novtile_pre_layout0.spice"
    grep -v '^Cw' "$root/$extracted_netlist" > "$folder/extracted_bare.spice"
    grep '^Cw' "$root/$extracted_netlist" > "$folder/wiring.txt" || true
    if [ ! -s "$folder/wiring.txt" ]; then
        echo "$extracted_netlist has no wiring capacitors (Cw lines)" >&2
        return 1
    fi
    awk -v wiring="$folder/wiring.txt" '
        tolower($1) == ".ends" { while ((getline line < wiring) > 0) print line }
        { print }' "$root/$cell_netlist" > "$folder/novtile_wired.spice"
}

run_one() {
    local name=$1 extra_com=$2 extra_out=$3 switches=$4 load=$5 drive=$6 phase=$7
    local folder=$build/${name}_$drive
    local pairs netlist=""
    case $switches in
        kit) pairs=0 ;;
        ideal) pairs=1 ;;
        ideal_next) pairs=3 ;;
        cell) pairs=2 netlist=$cell_netlist ;;
        extracted) pairs=2 netlist=$extracted_netlist ;;
        novtile_pre_layout0 | extracted_bare | novtile_wired) pairs=2 netlist=$split/$switches.spice ;;
        *)
            echo "$name: unknown switches $switches" >&2
            return 1
            ;;
    esac
    check_netlist "$name" "$switches" || return 1

    # ngspice reads every .include and expands every X line, even in a false .if branch, so np_swpair is defined here in every case
    local cells=".subckt np_swpair com cap out ph vss
.ends np_swpair"
    if [ -n "$netlist" ]; then
        cells=".include $netlist"
    fi

    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    echo "set num_threads=1" >> "$folder/.spiceinit"

    # the netlist path is relative to the repository root, so the root goes on the search path
    echo "setcs sourcepath = ( \$sourcepath $root )" >> "$folder/.spiceinit"
    cat > "$folder/params.inc" <<EOF
.param extra_com=$extra_com extra_out=$extra_out phase=$phase
.param pairs=$pairs load=$load
.param settle=$settle window=$window tstep=$step
$cells
EOF

    local begin end
    begin=$(date +%s.%N)
    if ! (cd "$folder" && ngspice -b "$here/wiring.cir" > ngspice.log 2>&1); then
        echo "${name}_$drive: ngspice failed, see $folder/ngspice.log" >&2
        return 1
    fi
    end=$(date +%s.%N)
    echo "$begin $end" | awk '{printf "%.1f\n", $2 - $1}' > "$folder/seconds"
    echo "${name}_$drive done in $(cat "$folder/seconds") s"
}

if [ "${1:-}" = one ]; then
    shift
    run_one "$@"
    exit
fi

split_needed=""
for entry in $cases; do
    IFS=: read -r name extra_com extra_out switches load <<< "$entry"
    check_netlist "$name" "$switches"
    case $switches in
        novtile_* | extracted_*) split_needed=yes ;;
    esac
done
if [ -n "$split_needed" ]; then
    write_split
fi

mkdir -p "$build/ron"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$build/ron/.spiceinit"
echo "set num_threads=1" >> "$build/ron/.spiceinit"
rm -f "$build/ron/ron.txt"
(cd "$build/ron" && ngspice -b "$here/ron.cir" > ngspice.log 2>&1)
test -s "$build/ron/ron.txt"

for entry in $cases; do
    IFS=: read -r name extra_com extra_out switches load <<< "$entry"
    for pair in $drives; do
        IFS=: read -r drive phase <<< "$pair"
        echo "$name $extra_com $extra_out $switches $load $drive $phase"
    done
done | xargs -P "$jobs" -L 1 "$0" one

summary=$build/summary.txt
: > "$summary"
cat "$build/ron/ron.txt" >> "$summary"
echo >> "$summary"
for entry in $cases; do
    IFS=: read -r name extra_com extra_out switches load <<< "$entry"
    result=$(python3 "$here/h0_extract.py" --fs 500e6 --amplitude 0.05 --periods "$periods" \
        "$build/${name}_cos/out.dat" "$build/${name}_negcos/out.dat" "$build/${name}_sin/out.dat")
    seconds=$(cat "$build/${name}_cos/seconds" "$build/${name}_negcos/seconds" "$build/${name}_sin/seconds" | tr '\n' ' ')
    {
        echo "case $name com +$extra_com out +$extra_out switches $switches load $load"
        echo "$result"
        echo "seconds $seconds"
        echo
    } >> "$summary"
done
cat "$summary"
