# Ungated clock kept bare

# Sourced before floorplanning (PRE_FLOORPLAN_TCL). The marks live in the design database, so every later
# step sees them: no step may buffer the clock net,
set_dont_touch [get_nets clk]
# nor resize the clock gate, whose own toggling at 10 MHz counts in power-down.
set_dont_touch [get_cells u_cg]
