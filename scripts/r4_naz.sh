#!/usr/bin/env bash
# ROTAZ auto-zero residual against N_AZ
# Usage: [NAZ_LIST="6 8 10"] [CORNERS=ss_cold,fs_cold] bash scripts/r4_naz.sh [SAMPLES], outside CI. The residual
# is read as the change of the offset between numbers of auto-zero cycles on the same mismatch samples (same
# seeds, same netlist) at each corner of CORNERS (default ss_cold); figures go to build/r4/nazN.txt.
# Each copy builds the leaf netlists, the sequencer and the drawn blocks' GDS (make netlists seq layout), so that
# signoff extracts the OTA and the bias from their layouts in the copy as the benches of the tree do; a build
# that fails, or a run that did not simulate both extracted, stops the script. A missed row is a result here.
set -euo pipefail
samples=${1:-10}
corners=${CORNERS:-ss_cold}
root=$(pwd)
mkdir -p build/r4
for naz in ${NAZ_LIST:-6 8}; do
    # Each variant in its own copy of the tree: the d_cosim model card names one Icarus build.
    tree=build/r4/tree$naz
    rm -rf "$tree"; mkdir -p "$tree"
    rsync -a --exclude build --exclude spec --exclude .git ./ "$tree/"
    # the gain-8 conversion alone in the copy (EN high to the end, no gain-4 conversion and its measures), and a
    # longer transient, for VALID as late as N_AZ = 10 puts it
    sed -i -e 's/^ven en_s 0 pwl(0 0 260n 0 261n {vddd} 1700n .*$/ven en_s 0 pwl(0 0 260n 0 261n {vddd})/' \
        -e '/^\.meas tran vout4 /d' -e '/^\.meas tran vos4_mv /d' \
        -e 's/^\.tran 1n 3420n 0 20n$/.tran 1n 2320n 0 20n/' "$tree/benches/offset.sp"
    grep -q '^\.tran 1n 2320n 0 20n$' "$tree/benches/offset.sp" && grep -q '^ven en_s 0 pwl(0 0 260n 0 261n {vddd})$' "$tree/benches/offset.sp" \
        && ! grep -q 'vos4_mv' <(grep '^\.meas' "$tree/benches/offset.sp") \
        || { echo "r4_naz: the offset deck's EN, .tran or .meas lines are not the ones this script rewrites"; exit 1; }
    (cd "$tree" && make -s netlists seq layout >/dev/null &&
     make -s -B build/seq/rotaz_seq.vvp SEQ_PARAMS=-Protaz_seq.N_AZ=$naz >/dev/null)
    out=$root/build/r4/naz$naz.txt
    echo "r4_naz: N_AZ = $naz, corners $corners, $samples samples; tree of commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- || echo ' with local changes'), $(date -u +%F)" >"$out"
    (cd "$tree" && signoff sim signoff/rotaz.toml offset --corner "$corners" --samples "$samples" -j 2 --out build/naz) \
        >>"$out" 2>&1 || echo "r4_naz: signoff sim exited non-zero (a missed row, or a failed run: see above)" >>"$out"
    cat "$out"
    for cell in rotaz_ota rotaz_bias; do
        test -s "$tree/build/naz/cells/$cell/flat.spice" \
            || { echo "r4_naz: the copy's run has no extracted $cell (build/naz/cells/$cell/flat.spice)"; exit 1; }
    done
    echo "r4_naz: OTA and bias extracted from the copy's layouts (build/naz/cells/*/flat.spice)" | tee -a "$out"
done
