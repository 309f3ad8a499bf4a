#!/bin/bash
# Runs every tests/test_*.tcl and tests/test_*.py. A FAIL whose case is named
# in tests/misses.txt is a listed miss and does not fail the run.
cd "$(dirname "$0")/.."
python=${PYTHON_EXE:-python3}
build=${TILCO_BUILD:-build}
mkdir -p "$build/tests"
passed=0
failed=0
missed=0
for test in tests/test_*.tcl tests/test_*.py; do
    [ -e "$test" ] || continue
    name=$(basename "$test")
    out="$build/tests/$name.out"
    case "$test" in
        *.tcl) tclsh "$test" >"$out" 2>&1 ;;
        *.py) "$python" "$test" >"$out" 2>&1 ;;
    esac
    status=$?
    cases=$(grep -c -E '^(PASS|FAIL) ' "$out")
    if [ "$status" -ne 0 ] || [ "$cases" -eq 0 ]; then
        echo "FAIL $name: exit code $status after $cases cases"
        tail -5 "$out" | sed 's/^/    /'
        failed=$((failed + 1))
    fi
    while read -r word rest; do
        case_name=${rest%%:*}
        if [ "$word" = PASS ]; then
            passed=$((passed + 1))
        elif grep -q -E "^${case_name}[[:space:]]" tests/misses.txt 2>/dev/null; then
            echo "MISS $rest (listed in tests/misses.txt)"
            missed=$((missed + 1))
        else
            echo "FAIL $name: $rest"
            failed=$((failed + 1))
        fi
    done < <(grep -E '^(PASS|FAIL) ' "$out")
done
[ "$missed" -eq 0 ] || echo "$missed listed misses (tests/misses.txt)"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
