#!/usr/bin/env bash
# ROTAZ sequencer bench run
# Exits non-zero when the simulation could not run (missing tool, compile error, no figures): a check that
# can't run never prints zeros.
set -u -o pipefail
cd "$(dirname "$0")/../.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT_V=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
OUT=build/seq
mkdir -p "$OUT"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run_seq_bench: $tool not found" >&2; exit 2; }
done
for f in "$KIT_V/primitives.v" "$KIT_V/sky130_fd_sc_hd.v"; do
    [ -r "$f" ] || { echo "run_seq_bench: kit model $f not readable" >&2; exit 2; }
done

# -DFUNCTIONAL selects the kit's functional cell models (UDPs without timing checks).
iverilog -g2012 -Wall -Wno-timescale -Wno-portbind -Wno-implicit-dimensions -Wno-sensitivity-entire-array \
    -DFUNCTIONAL -DUNIT_DELAY=#1 -s rotaz_seq_tb -o "$OUT/rotaz_seq_tb.vvp" \
    rtl/rotaz_seq.sv rtl/tb/rotaz_seq_model.sv rtl/tb/rotaz_seq_tb.sv \
    "$KIT_V/primitives.v" "$KIT_V/sky130_fd_sc_hd.v" >"$OUT/tb_compile.log" 2>&1
rc=$?
# Warnings from the kit's own model are not ours; show the rest.
grep -v "sky130_fd_sc_hd.v\|primitives.v" "$OUT/tb_compile.log" | grep -v '^\s*$'
if [ $rc -ne 0 ]; then
    echo "run_seq_bench: compile failed (see $OUT/tb_compile.log)" >&2
    exit 3
fi

vvp -n "$OUT/rotaz_seq_tb.vvp" >"$OUT/tb_run.log" 2>&1
rc=$?
grep -v '^VCD\|^\s*$' "$OUT/tb_run.log" | grep -v '^failures = \|^unknown_outputs = '
if [ $rc -ne 0 ]; then
    echo "run_seq_bench: simulation exited with $rc" >&2
    exit 4
fi
fail_line=$(grep -E '^failures = [0-9]+$' "$OUT/tb_run.log" | tail -1)
unk_line=$(grep -E '^unknown_outputs = [0-9]+$' "$OUT/tb_run.log" | tail -1)
if [ -z "$fail_line" ] || [ -z "$unk_line" ]; then
    echo "run_seq_bench: the bench printed no figures" >&2
    exit 5
fi
echo "$fail_line"
echo "$unk_line"
