# Tool: one Icarus build for every co-simulated run

**Seen:** review finding R4 asks for the offset at ss_cold with N_AZ = 6 against 8. A first script rebuilt
build/seq/rotaz_seq.vvp with N_AZ = 6 in place; it was stopped within seconds, because other runs under way in
the same tree read that file (the d_cosim model card names it as $ROOT/build/seq/rotaz_seq.vvp).

**Cause:** a build variant cannot be given to one run alone: the path is fixed in spice/rotaz_seq_cosim.spice.

**Fix:** variant runs are made in a separate clone of the tree (scripts/r4_naz.sh works in build/r4/tree), never
in the shared build folder.
