#!/bin/sh
# Compile and run the self-checking bench of los_cal with Icarus.
# Fails when iverilog or vvp is missing, when either fails, or when a case fails.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "run.sh: $tool not found" >&2; exit 2; }
done

mkdir -p "$build"
iverilog -g2012 -Wall -s tb_los_cal -o "$build/tb_los_cal.vvp" \
    "$root/rtl/los_cal.sv" "$root/tests/rtl/tb_los_cal.sv"
# -n: no interactive prompt. The bench exits non-zero when a check fails.
vvp -n "$build/tb_los_cal.vvp"

# The bench sweeper of the offset, cal and calsig decks (bench equipment around los_cal).
iverilog -g2012 -Wall -s tb_sweep -o "$build/tb_sweep.vvp" \
    "$root/rtl/los_cal.sv" "$root/benches/rtl/los_cal_sweep_cosim.sv" "$root/tests/rtl/tb_sweep.sv"
vvp -n "$build/tb_sweep.vvp"

# The held-amplitude search of the thrhold deck (bench equipment around los_cal).
iverilog -g2012 -Wall -s tb_thrhold -o "$build/tb_thrhold.vvp" \
    "$root/rtl/los_cal.sv" "$root/benches/rtl/los_thrhold_cosim.sv" "$root/tests/rtl/tb_thrhold.sv"
vvp -n "$build/tb_thrhold.vvp"

# The logic bench around the real-number model: its failed checks are a figure, not its exit code.
sh "$root/tests/rtl/logic.sh" >"$build/logic.out"
cat "$build/logic.out"
grep -qx 'failures = 0' "$build/logic.out"
grep -qx 'unknown_outputs = 0' "$build/logic.out"
