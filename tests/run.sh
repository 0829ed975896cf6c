#!/usr/bin/env bash
cd "$(dirname "$0")/.." && [ -f tiles/agora/pkgIndex.tcl ] || {
    echo "run.sh: cannot find the repository root"
    echo "0 passed, 1 failed"
    exit 1
}

kit_magicrc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
rm -rf build/test
mkdir -p build/test

passed=0
failed=0

# Names on the command line pick test files, as the fault entries do.
plain=(test_params test_expand test_compare test_schematic)
in_magic=(test_generators test_views test_matching test_structures test_routes test_ties)
in_python=(test_mim_uniformity test_cdac_ratio test_mirror test_pair_balance test_pair_offset test_pelgrom test_route test_ring_check test_lu_b test_wide_metal)
wanted=("$@")
for name in "${wanted[@]}"; do
    case " ${plain[*]} ${in_magic[*]} ${in_python[*]} " in
        *" $name "*) ;;
        *) echo "run.sh: no test file $name"; echo "0 passed, 1 failed"; exit 1 ;;
    esac
done
picked() {
    [ ${#wanted[@]} -eq 0 ] && return 0
    local name
    for name in "${wanted[@]}"; do
        [ "$name" = "$1" ] && return 0
    done
    return 1
}

# A file that ends without totals, or fails with no failed test, counts as
# one failed test. A skipped test counts as failed too.
run_file() {
    local name=$1
    shift
    local log=build/test/$name.log
    local status=0
    "$@" > "$log" 2>&1 < /dev/null || status=$?
    local totals
    totals=$(grep -E "^$name\.tcl:[[:space:]]+Total" "$log" | tail -n 1)
    if [ -z "$totals" ]; then
        tail -n 20 "$log"
        echo "$name: could not run (exit $status), see $log"
        failed=$((failed + 1))
        return
    fi
    local pass skip fail
    read -r _ _ _ _ pass _ skip _ fail <<< "$totals"
    if [ "$fail" -gt 0 ] || [ "$skip" -gt 0 ]; then
        sed -n '/^====/,$p' "$log"
    else
        echo "$totals"
    fi
    passed=$((passed + pass))
    failed=$((failed + fail + skip))
    if [ "$status" -ne 0 ] && [ "$fail" -eq 0 ]; then
        echo "$name: exit $status with no failed test, see $log"
        failed=$((failed + 1))
    fi
}

# PLAIN TCL
for name in "${plain[@]}"; do
    picked "$name" || continue
    run_file "$name" tclsh "tests/$name.tcl"
done

# INSIDE MAGIC
for name in "${in_magic[@]}"; do
    picked "$name" || continue
    if [ -f "$kit_magicrc" ]; then
        run_file "$name" magic -dnull -noconsole -rcfile "$kit_magicrc" "tests/$name.tcl"
    else
        echo "$name: could not run, no kit magicrc at $kit_magicrc"
        failed=$((failed + 1))
    fi
done

# IN PYTHON
# unittest prints "Ran N tests" and then OK or FAILED (failures=F, errors=E),
# with skipped=S on either line.
for name in "${in_python[@]}"; do
    picked "$name" || continue
    if [ -z "$PYTHON_EXE" ] || [ ! -x "$PYTHON_EXE" ]; then
        echo "$name: could not run, PYTHON_EXE is unset or not executable"
        failed=$((failed + 1))
        continue
    fi
    log=build/test/$name.log
    status=0
    "$PYTHON_EXE" "tests/$name.py" -v > "$log" 2>&1 < /dev/null || status=$?
    ran=$(sed -n 's/^Ran \([0-9]*\) tests\? in .*/\1/p' "$log" | tail -n 1)
    verdict=$(grep -E "^(OK|FAILED)( \(.*\))?$" "$log" | tail -n 1)
    if [ -z "$ran" ] || [ -z "$verdict" ]; then
        tail -n 20 "$log"
        echo "$name: could not run (exit $status), see $log"
        failed=$((failed + 1))
        continue
    fi
    bad=0
    for word in failures errors skipped; do
        count=$(sed -n "s/.*[(, ]$word=\([0-9]*\).*/\1/p" <<< "$verdict")
        bad=$((bad + ${count:-0}))
    done
    if [ "$bad" -gt 0 ] || [ "${verdict%% *}" != OK ]; then
        grep -E "^(FAIL|ERROR|.* skipped)" "$log"
        echo "$name.py: $ran tests, $bad failed or skipped, see $log"
        [ "$bad" -eq 0 ] && bad=1
    else
        echo "$name.py: $ran tests passed"
    fi
    passed=$((passed + ran - bad))
    failed=$((failed + bad))
    if [ "$status" -ne 0 ] && [ "$bad" -eq 0 ]; then
        echo "$name: exit $status with no failed test, see $log"
        failed=$((failed + 1))
    fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
