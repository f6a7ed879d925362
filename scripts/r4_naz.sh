#!/usr/bin/env bash
# Review finding R4, outside CI: the auto-zero settling residual at ss_cold, read as the change of the offset
# between N_AZ = 6 and N_AZ = 8 cycles of auto-zero on the same mismatch samples (same seeds, same netlist).
# Each variant runs in its own copy of the tree under build/r4/ (the d_cosim model card names one Icarus build,
# so a variant must never be built in the shared build folder). Figures go to build/r4/naz6.txt and naz8.txt;
# they are recorded in doc/notes/r4-auto-zero-residual.md. Usage: bash scripts/r4_naz.sh [SAMPLES]
set -euo pipefail
samples=${1:-10}
root=$(pwd)
for naz in ${NAZ_LIST:-6 8}; do
    tree=build/r4/tree$naz
    rm -rf "$tree"; mkdir -p "$tree"
    rsync -a --exclude build --exclude spec --exclude .git ./ "$tree/"
    # a longer transient in the copy, for VALID as late as N_AZ = 10 puts it
    sed -i 's/^\.tran 1n 1800n$/.tran 1n 2400n/' "$tree/benches/offset.sp"
    (cd "$tree" && make -s netlists seq >/dev/null &&
     iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -P rotaz_seq.N_AZ=$naz -s rotaz_seq -o build/seq/rotaz_seq.vvp \
         rtl/rotaz_seq.sv "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v" \
         "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v" &&
     signoff sim signoff/rotaz.toml offset --corner ss_cold --samples "$samples" -j 2 --out build/naz) \
        | tee "$root/build/r4/naz$naz.txt" || true   # a missed row is a result here; a run that failed shows in the file
done
