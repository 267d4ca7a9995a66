#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
tool_dir=${1:-build/np4}
compare=$root/tests/netgen_compare.sh
cases=$root/tests/cases
work=$root/build/tests/netgen/planted

# Each row holds the case, the cell, the patch and the status that
# netgen_compare.sh must return (0 match, 1 mismatch, 2 cannot compare).
# A patch of - compares the unchanged copy, and missing leaves the copy out.
plan=(
    baseline_swpair         np_swpair  -                                        0
    baseline_capunit        np_capunit -                                        0
    baseline_rser           np_rser    -                                        0
    baseline_clkgen         np_clkgen  -                                        0
    swapped_net             np_swpair  np_swpair_swapped_net.patch              1
    series_w3p1             np_swpair  np_swpair_series_w3p1.patch              1
    series_w_past_tolerance np_swpair  np_swpair_series_w_past_tolerance.patch  1
    series_ng2              np_swpair  np_swpair_series_ng2.patch               1
    capunit_same_area       np_capunit np_capunit_same_area.patch               1
    rser_past_tolerance     np_rser    np_rser_past_tolerance.patch             1
    rser_no_ends            np_rser    np_rser_no_ends.patch                    2
    clkgen_wrong_feedback   np_clkgen  np_clkgen_wrong_feedback.patch           1
    missing_netlist         np_capunit missing                                  2
)

rm -rf "$work"
mkdir -p "$work"

declare -A baseline
passed=0
failed=0

report() {
    if [[ $1 == PASS ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
    echo "$1 $2: $3"
}

for ((i = 0; i < ${#plan[@]}; i += 4)); do
    name=${plan[i]}
    cell=${plan[i + 1]}
    patch_file=${plan[i + 2]}
    expected=${plan[i + 3]}
    dir=$work/$name
    mkdir -p "$dir"

    # planted copy
    if [[ $patch_file != missing ]]; then
        if ! cp "$tool_dir/$cell.spice" "$dir/$cell.spice" 2> /dev/null; then
            report FAIL "$name" "tool netlist $tool_dir/$cell.spice missing, case undecided"
            continue
        fi
    fi
    if [[ $patch_file == *.patch ]]; then
        if [[ ! -f $cases/$patch_file ]]; then
            report FAIL "$name" "$cases/$patch_file missing"
            continue
        fi
        if ! patch --batch --silent --no-backup-if-mismatch --reject-file=- \
            "$dir/$cell.spice" < "$cases/$patch_file" > "$dir/patch.log" 2>&1; then
            report FAIL "$name" "$patch_file does not apply to $tool_dir/$cell.spice"
            continue
        fi
    fi

    # comparison
    status=0
    NETGEN_WORK=$dir "$compare" "$dir" "$cell" > "$dir/compare.log" 2>&1 || status=$?
    line=$(grep -m1 "^\(PASS\|FAIL\) $cell:" "$dir/compare.log" || true)
    line=${line:-no result line from netgen_compare.sh}

    # verdict
    if [[ $name == baseline_* ]]; then
        baseline[$cell]=$status
    fi
    if ((status != expected)); then
        report FAIL "$name" "expected status $expected, got $status ($line)"
    elif [[ $name != baseline_* && ${baseline[$cell]:-x} != 0 ]]; then
        report FAIL "$name" "baseline for $cell does not match, case undecided ($line)"
    elif [[ $patch_file == missing && $line != *missing* ]]; then
        report FAIL "$name" "no clear reason given ($line)"
    else
        report PASS "$name" "$line"
    fi
done

echo "netgen_planted: $passed passed, $failed failed"
((failed == 0))
