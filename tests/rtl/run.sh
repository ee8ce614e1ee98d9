#!/bin/sh
# The logic's own benches are signoff's (bench/logic.tcl); this only checks that Yosys reads the RTL.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
command -v yosys >/dev/null 2>&1 || { echo "FAIL yosys not found"; exit 1; }

log=$(mktemp "${TMPDIR:-/tmp}/sar_logic_read.XXXXXX") || exit 2
trap 'rm -f "$log"' EXIT
if yosys -q -p "read_slang $root/rtl/sar_logic.sv; hierarchy -check -top sar_logic; proc; check -assert" >"$log" 2>&1; then
    echo "PASS yosys_read_slang"
else
    cat "$log"
    echo "FAIL yosys_read_slang"
    exit 1
fi
