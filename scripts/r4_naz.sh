#!/usr/bin/env bash
# ROTAZ auto-zero residual against N_AZ
# Usage: [NAZ_LIST="6 8 10"] bash scripts/r4_naz.sh [SAMPLES], outside CI. The residual at ss_cold is read as
# the change of the offset between numbers of auto-zero cycles on the same mismatch samples (same seeds, same
# netlist); figures go to build/r4/nazN.txt.
set -euo pipefail
samples=${1:-10}
root=$(pwd)
for naz in ${NAZ_LIST:-6 8}; do
    # Each variant in its own copy of the tree: the d_cosim model card names one Icarus build.
    tree=build/r4/tree$naz
    rm -rf "$tree"; mkdir -p "$tree"
    rsync -a --exclude build --exclude spec --exclude .git ./ "$tree/"
    # a longer transient in the copy, for VALID as late as N_AZ = 10 puts it
    sed -i 's/^\.tran 1n 1800n$/.tran 1n 2400n/' "$tree/benches/offset.sp"
    (cd "$tree" && make -s netlists seq >/dev/null &&
     make -s -B build/seq/rotaz_seq.vvp SEQ_PARAMS=-Protaz_seq.N_AZ=$naz >/dev/null &&
     signoff sim signoff/rotaz.toml offset --corner ss_cold --samples "$samples" -j 2 --out build/naz) \
        | tee "$root/build/r4/naz$naz.txt" || true   # a missed row is a result here; a run that failed shows in the file
done
