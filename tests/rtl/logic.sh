#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "logic.sh: $tool not found" >&2; exit 2; }
done

mkdir -p "$work"
iverilog -g2012 -Wall -s tb_los_logic -o "$work/tb_los_logic.vvp" \
    "$root/rtl/los_cal.sv" "$root/model/los_model.sv" "$root/tests/rtl/tb_los_logic.sv" || exit 1
# A failed check is the figure failures, not an exit code: only a missing tool, a failed
# compile or run, or a missing figure stops the script.
vvp -n "$work/tb_los_logic.vvp" "$@" >"$work/logic.log" 2>&1
status=$?
cat "$work/logic.log"
[ "$status" -eq 0 ] || { echo "logic.sh: vvp failed ($status)" >&2; exit 1; }

for figure in failures code_err_lsb cycles unknown_outputs; do
    grep -q "^$figure = -\{0,1\}[0-9][0-9]*\$" "$work/logic.log" ||
        { echo "logic.sh: no figure $figure" >&2; exit 1; }
done
