#!/bin/sh
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
passed=0
failed=0
unknown=0

finish() {
    echo "unknown_outputs = $unknown"
    echo "failures = $failed"
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ] && [ "$unknown" -eq 0 ]
    exit $?
}

# TOOLS
for tool in iverilog vvp yosys; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "FAIL tools ($tool not found)"
        failed=$((failed + 1))
    fi
done
[ "$failed" -eq 0 ] || finish

work=$(mktemp -d "${TMPDIR:-/tmp}/sar_logic_tests.XXXXXX") || exit 2
trap 'rm -rf "$work"' EXIT

# SYNTHESIS READ
if yosys -q -p "read_slang $root/rtl/sar_logic.sv; hierarchy -check -top sar_logic; proc; check -assert" \
        >"$work/yosys.log" 2>&1; then
    echo "PASS yosys_read_slang"
    passed=$((passed + 1))
else
    cat "$work/yosys.log"
    echo "FAIL yosys_read_slang"
    failed=$((failed + 1))
fi

# TESTBENCHES
for bench in "$here"/tb_*.sv; do
    name=$(basename "$bench" .sv)
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/sar_logic.sv" "$here/comparator_model.sv" "$bench"; then
        echo "FAIL $name (does not compile)"
        failed=$((failed + 1))
        continue
    fi

    vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1
    grep -v '^\(unknown_outputs\|failures\) = \|^[0-9]* passed, [0-9]* failed$\|\$finish called' "$work/$name.log"

    # A bench that stops before its closing line has failed, whatever it printed.
    closing=$(grep '^[0-9]* passed, [0-9]* failed$' "$work/$name.log" | tail -n 1)
    if [ -z "$closing" ]; then
        echo "FAIL $name (no closing line)"
        failed=$((failed + 1))
        continue
    fi
    passed=$((passed + $(echo "$closing" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$closing" | cut -d' ' -f3)))

    count=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/$name.log")
    if [ -z "$count" ]; then
        echo "FAIL $name (no count of unknown outputs)"
        failed=$((failed + 1))
    else
        unknown=$((unknown + count))
    fi
done

finish
