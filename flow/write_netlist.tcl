# Routed netlist with every cell

# The flow's 6_final.v leaves out the cells without signal pins (tap and fill); the power benches take every
# cell. flow/flow.mk sets ROTAZ_ODB and ROTAZ_V.
read_db $::env(ROTAZ_ODB)
write_verilog $::env(ROTAZ_V)
