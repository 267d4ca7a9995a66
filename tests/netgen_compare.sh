#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
tool_dir=${1:-build/np4}
if (($# > 0)); then shift; fi
cells=("$@")
if ((${#cells[@]} == 0)); then
    cells=(np_swpair np_capunit np_rser np_clkgen)
fi
work=${NETGEN_WORK:-$root/build/tests/netgen}

fail() {
    echo "FAIL $1: $3"
    return "$2"
}

# .subckt line of CELL in FILE, followed by its .ends
subckt_ports() {
    local file=$1 cell=$2
    awk -v cell="$cell" '
        tolower($1) == ".subckt" && $2 == cell { found++; open = 1; ports = ""
            for (i = 3; i <= NF; i++) ports = ports (i > 3 ? " " : "") $i
            next }
        open && tolower($1) == ".subckt" { exit 3 }
        open && tolower($1) == ".ends" { open = 0; closed++ }
        END { if (found != 1) exit 1; if (closed != 1) exit 2; print ports }
    ' "$file"
}

check_netlist() {
    local cell=$1 file=$2 what=$3 ports status=0
    if [[ ! -s $file ]]; then
        fail "$cell" 2 "$what netlist $file missing or empty"
        return
    fi
    ports=$(subckt_ports "$file" "$cell") || status=$?
    case $status in
        0) echo "$ports" ;;
        1) fail "$cell" 2 "$what netlist $file has no single .subckt $cell" ;;
        *) fail "$cell" 2 "$what netlist $file has no .ends closing .subckt $cell" ;;
    esac
}

# setup sourced by netgen
kit_setup=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

write_setup() {
    cat > "$work/setup.tcl" <<EOF
source {$kit_setup}

# The kit deletes ng on MOS devices, and netgen 1.5.321 applies only the first
# of the two derived cap_cmim properties (area), so ng, w and l are added back.
foreach circuit {-circuit1 -circuit2} {
    set present [cells list -all \$circuit]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {[lsearch -exact \$present \$device] >= 0} {
            property "\$circuit \$device" add {ng integer 0}
        }
    }
    if {[lsearch -exact \$present cap_cmim] >= 0} {
        property "\$circuit cap_cmim" add {w double 0.01} {l double 0.01}
    }
}

# sizes that must be compared
# The rppd length is compared too, at the kit tolerance of 1 %, because the
# schematic holds the designed length of the series resistor. A tool length that
# moves further fails until the schematic is redrawn.
set missing 0
foreach circuit {-circuit1 -circuit2} {
    set present [cells list -all \$circuit]
    foreach {device keys} {sg13_lv_nmos {w l ng} sg13_lv_pmos {w l ng} cap_cmim {w l} rppd {w l}} {
        if {[lsearch -exact \$present \$device] < 0} continue
        set compared {}
        foreach entry [property "\$circuit \$device"] {
            lappend compared [lindex \$entry 0]
        }
        foreach key \$keys {
            if {[lsearch -exact \$compared \$key] < 0} {
                puts "setup: \$device in \$circuit does not compare \$key"
                incr missing
            }
        }
    }
}
if {\$missing == 0} {
    puts "setup: sizes compared"
}
EOF
}

compare_cell() {
    local cell=$1
    local tool_netlist=$tool_dir/$cell.spice
    local schematic=$root/xschem/$cell.sch
    local xschem_netlist=$work/xschem/$cell.spice
    local report=$work/$cell.report log=$work/$cell.log
    local tool_ports xschem_ports status final detail

    tool_ports=$(check_netlist "$cell" "$tool_netlist" tool) || { echo "$tool_ports"; return 2; }

    # schematic netlist
    if [[ ! -f $schematic ]]; then
        fail "$cell" 2 "schematic $schematic missing"
        return
    fi
    rm -f "$xschem_netlist"
    status=0
    xschem -q -x -n -s --rcfile "$root/xschem/xschemrc" -o "$work/xschem" "$schematic" \
        < /dev/null > "$work/xschem/$cell.log" 2>&1 || status=$?
    if ((status != 0)); then
        fail "$cell" 2 "xschem exited with $status (see $work/xschem/$cell.log)"
        return
    fi
    if grep -q 'IS MISSING' "$xschem_netlist" 2> /dev/null; then
        fail "$cell" 2 "xschem netlist has missing symbols (see $xschem_netlist)"
        return
    fi
    xschem_ports=$(check_netlist "$cell" "$xschem_netlist" xschem) || { echo "$xschem_ports"; return 2; }

    # comparison
    rm -f "$report" "$log"
    status=0
    netgen -batch lvs "$tool_netlist $cell" "$xschem_netlist $cell" "$work/setup.tcl" "$report" \
        < /dev/null > "$log" 2>&1 || status=$?
    if ((status != 0)); then
        fail "$cell" 2 "netgen exited with $status (see $log)"
        return
    fi
    if ! grep -qx 'setup: sizes compared' "$log"; then
        fail "$cell" 2 "netgen setup does not compare every size ($(grep -m1 '^setup:' "$log" || echo 'setup not run'))"
        return
    fi
    if [[ ! -f $report ]]; then
        fail "$cell" 2 "netgen wrote no report (see $log)"
        return
    fi
    if (($(grep -c '^Final result:' "$report") != 1)); then
        fail "$cell" 2 "report $report has no single final result line"
        return
    fi

    # verdict
    final=$(grep '^Final result:' "$report")
    final=${final#Final result: }
    if grep -q 'Property errors were found' "$report"; then
        detail=$(grep -m1 'circuit1:.*circuit2:' "$report" | tr -s ' ' || true)
        fail "$cell" 1 "property error,${detail:- see $report}"
        return
    fi
    if [[ $final != 'Circuits match uniquely.' ]]; then
        detail=$(grep -m1 '\*\*Mismatch\*\*' "$report" | tr -s ' ' || true)
        fail "$cell" 1 "$final${detail:+ ($detail)}"
        return
    fi
    if [[ $tool_ports != "$xschem_ports" ]]; then
        fail "$cell" 1 "port order differs, tool ($tool_ports) schematic ($xschem_ports)"
        return
    fi
    echo "PASS $cell: netlists match uniquely"
}

# tools and kit
missing=''
for tool in xschem netgen; do
    command -v "$tool" > /dev/null || missing+=" $tool"
done
if [[ -z ${PDK_ROOT:-} ]]; then
    missing+=' PDK_ROOT'
elif [[ ! -f $kit_setup ]]; then
    missing+=" $kit_setup"
fi
if [[ -n $missing ]]; then
    for cell in "${cells[@]}"; do
        echo "FAIL $cell: cannot run, missing$missing"
    done
    echo "netgen_compare: 0 passed, ${#cells[@]} failed"
    exit 2
fi
mkdir -p "$work/xschem"
work=$(cd "$work" && pwd)
write_setup

passed=0
failed=0
worst=0
for cell in "${cells[@]}"; do
    status=0
    compare_cell "$cell" || status=$?
    if ((status == 0)); then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        ((status > worst)) && worst=$status
    fi
done
echo "netgen_compare: $passed passed, $failed failed"

# worst status wins: 1 for a mismatch, 2 for a cell that could not be compared
exit "$worst"
