# The sequencer through the stock OpenROAD flow

`make flow` (flow/flow.mk) runs rtl/rotaz_seq.sv through the stock flow under $FLOW_HOME (sky130hd) into
build/flow/, on 2 threads everywhere (CI included), then writes the routed block as SPICE of kit cells
(build/flow/rotaz_seq_routed.spice), which spice/rotaz_gates.spice includes for the power benches. The flow
bench (`python3 flow/flow_bench.py`, bench `flow`) only reads the flow's reports.

## Settings and why

| setting | value | reason |
|---|---|---|
| SYNTH_ARGS | -nofsm | keeps the hand-chosen state code (illegal codes go to OFF as written), as the project's own synthesis does; the stock flow recoded the state machine one-hot with a set flop for OFF (see "A first routed netlist" below) |
| CORNERS | slow fast | the stock flow repairs one corner unless given two |
| slow Liberty | ss_n40C_1v60 | 20 mV below the macro's slow corner (ss, 1.62 V, -40 C): slower on every cell |
| fast Liberty | ff_100C_1v95 | nearest to the fast corner (ff, 1.98 V, 85 C); 30 mV low, so its cells are 2 to 3% slow, which the early derate of 0.95 covers. ff_n40C_1v95 is further off: its flops and clock buffers are 6% faster, its inverters 8% slower |
| derate | set_timing_derate -early 0.95, -late 1.05 (flow/constraint.sdc) | the specification's 5% |
| clock | 100 ns on port clk | 10 MHz |
| inputs | en, trim_in, gain: max 30 ns, min 0 ns after the edge; rst_n: false path | the host's register on the same clock; min 0 makes the hold check real on en and trim_in; gain reaches only the latch u_g4, which STA does not time (doc/notes/seq-gain-select.md); rst_n is released through the two-flop synchroniser |
| outputs | max 25 ns, min 0, 25 fF | the lines to the core |
| port buffers | buf_2 (BUFFER_PORTS_ARGS) | the stock choice was the delay cell clkdlybuf4s15_1 |
| HOLD_SLACK_MARGIN | 0.1 ns | routing's detours leave hold positive |
| OR_SEED | 42 | a fixed detailed-routing seed |
| PRE_FLOORPLAN_TCL | flow/keep_clk_bare.tcl: dont-touch on net clk and on u_cg | a rule, not a default, keeps the ungated clock bare and the clock gate its size |
| POST_CTS_TCL | flow/place_clock_gate.tcl: u_cg beside pin clk | the tree builder moves the gate toward its flops |

## The run

`make flow`, 2026-12-26, on 2 threads: 85 s of wall time (about 60 s in the flow's own steps, most of it in
global and detailed routing). Two runs into different folders gave the same 6_final.v, 6_final.def and
6_final.spef, and so did a run on 1 thread against one on 2 (the committed settings).

| figure (flow bench) | value | source |
|---|---|---|
| flow.setup_slack_ns | 67.966 | finish__timing__setup__ws in the final report's metrics, worst over slow and fast |
| flow.hold_slack_ns | 0.1801 | finish__timing__hold__ws, the same (fast corner) |
| flow.route_violations | 0 | detailedroute__route__drc_errors of the detailed router |
| flow.clk_port_cells | 0 | cells on net clk other than the clock gate, in 6_final.v |

The block: 60.9 x 60.9 um, 154 cells before fill (23 flops, one dlclkp_1, a tree of three clkbuf_16 below
the gate and one clkbuf_1 as its dummy load, 15 buf_2 port buffers, two buf_4 from placement's repair, 7
dlygate4sd3_1 hold delays), 46 tap cells and 317 fill cells. Net clk is 2.4 um of met2 from the pin to the
gate, 0.25 fF (5.0 fF in a first run, before the gate was moved).

## Power on the routed netlist

The routed netlist as SPICE: every cell of the final database (tap and fill have no devices in the kit's SPICE
and are kept as empty instances; this flow places no decap cells), and each net's total capacitance from the
flow's SPEF (OpenRCX, ground and coupling parts) as one capacitor to VSSD, 123 nets, 234 fF in all.
OTA and bias extracted, the other cells schematic, the kit cells as the kit's SPICE.

| row | netlist | VDDA | VDDD | total | run (2026-12-26 unless said) |
|---|---|---|---|---|---|
| pdn, ff_hot | synthesised (before) | 0.016 uA | 0.103 uA | 0.119 uA | the README's CI run |
| pdn, ff_hot | routed, one-hot (first cut), trtol 7 | 0.0157 uA | 0.1109 uA | 0.1266 uA | `signoff sim signoff/rotaz.toml pdn --corner ff_hot -j 1` |
| pdn, ff_hot | routed, -nofsm, trtol 7 | 0.0157 uA | 0.1102 uA | 0.1259 uA | the same |
| pdn, ff_hot | routed, -nofsm, trtol 1 (committed) | 0.0157 uA | 0.1300 uA | 0.1458 uA | the same, 5 min 44 s of CPU |
| pdn, ff_hot, clock stopped (no row) | routed, committed | 0.0157 uA | 0.0196 uA | 0.0353 uA | the same run |
| power, tt | synthesised (before) | 115.77 uA | 4.48 uA | 0.2164 mW | `signoff sim signoff/rotaz.toml power --corner tt -j 1` on a copy of 908404d's sources |
| power, tt | routed, one-hot (first cut), trtol 7 | 115.77 uA | 8.32 uA | 0.2234 mW | `signoff sim signoff/rotaz.toml power --corner tt -j 1` |
| power, tt | routed, -nofsm, trtol 7 | 115.78 uA | 8.00 uA | 0.2228 mW | the same |
| power, tt | routed, -nofsm, trtol 1 (committed) | 115.74 uA | 7.54 uA | 0.2219 mW | the same, 4 min 17 s of CPU |

VDDD in power-down is 0.11 uA above its clock-stopped value: the clock gate's own toggling. The tighter
tolerance raised that by 0.02 uA, so the synthesised netlist's 0.103 uA, run with the default, may read low too. The tree below
the gate stands still. The charge of net clk itself comes from whatever drives pin CLK (in the pdn bench, the
host's AND gate on its own supply), so its wire shows in none of the macro's pins; a buffer on it would draw
from VDDD, which is why the flow bench refuses one.

## A first routed netlist: the state machine recoded

Without SYNTH_ARGS = -nofsm, the stock flow's Yosys recoded the state machine one-hot (five state flops, OFF a
dfstp_1 set by the clear, its D tied low). On that netlist the modes bench at tt found no VALID in its case B
(`the measure t_valid_b found nothing`), and the ramp bench none after the release (`the measure t_valid found
nothing`), while power and pdn ran. The same routed Verilog passed the sequencer's logic bench in Icarus (the
kit's functional models, 0 failures). A run of the routed sequencer alone with the modes bench's stimulus showed
the first conversion failing: at the first gated edge after EN rose, the OFF flop's Q fell 0.5 ns before its
clock arrived, in one time step of 0.27 ns (the deck's `.tran 1n` leaves ngspice its own step), so the AZ flop
saw OFF already gone and the state went to 00000, which holds. The same 0.4 us with a 0.02 ns largest step
switched the flop 0.2 ns after its clock, as it should: a latch flipped by the solver's step, not by the circuit.

| run (tt, routed sequencer alone, modes stimulus) | OFF flop's Q at the edge of 0.351 us |
|---|---|
| `.tran 1n 0.4u` | falls 0.5 ns before its clock: the conversion is lost |
| `.tran 1n 0.4u 0 0.02n` | falls 0.2 ns after its clock |

With the hand-chosen binary code (-nofsm, which the project's synthesis already keeps so that illegal codes go
to OFF as written) no set flop remains, but modes still found no VALID in case B. The routed sequencer alone,
with the same stimulus, showed its counter skipping codes under the deck's step and counting right under a small
one, and under ngspice's tighter truncation-error tolerance:

| run (tt, routed sequencer alone, modes stimulus, 0 to 0.65 us) | counter at the edges of 0.451, 0.551 us | CPU |
|---|---|---|
| `.tran 1n` (ngspice's own step, trtol 7) | 6, then 3: a skip | 88 s for 0 to 1.3 us |
| `.tran 1n 0.65u 0 0.05n` (largest step 0.05 ns) | 6, then 5 | 277 s |
| `.tran 1n`, `.options trtol=1` | 6, then 5 | 83 s |

Fix: spice/rotaz_gates.spice, the macro with the routed sequencer, sets `.options trtol=1` for every bench that
includes it (power, pdn, modes, ramp). Why the synthesised netlist met these benches with the default was not
looked into.

The mode-change bench on the committed routed netlist (`signoff sim signoff/rotaz.toml modes --corner tt -j 1`,
2026-12-26, 8 min 15 s of CPU):

| case | figure | routed (trtol 1) | synthesised, from "Review finding R6: mode changes on the gate-level macro" (EN raised 60 ns after an edge there) |
|---|---|---|---|
| A: EN drops mid-amplify, clock stopped | valid_max_off_v, ph_max_off_v | 1.6e-4 V, 2.5e-7 V | 2.4e-5 V, 1.5e-6 V |
| A: supply current, EN low, clock stopped | VDDA, VDDD | 7.5 nA, 2.1 nA | 5.2 nA, 2.0 nA |
| B: restart, RSTN pulse mid auto-zero | VALID at, OUT then | 5.5513 us, 1.1201 V | 5.551 us, 1.1202 V |

The supply-ramp bench (`signoff sim signoff/rotaz.toml ramp --corner tt -j 1`, 2026-12-26, 17 min 59 s of CPU):

| what | routed (trtol 1) | synthesised, from the same note |
|---|---|---|
| peaks while RSTN is low: BIAS_EN, PH, VALID | 0.183 V, 0.054 V, 0.036 V | 0.147 V, 0.058 V, 0.043 V |
| supply current, EN high and RSTN low: VDDA, VDDD | 0.007 uA, 6.86 uA | 0.005 uA, 3.70 uA |
| first conversion after the release: VALID at, OUT then | 12.551 us, 1.1201 V | 12.551 us, 1.1202 V |

VDDD with RSTN low nearly doubles: the clock gate passes the clock until the synchroniser is released, and now
it drives the tree of three clkbuf_16 too.

## Tool facts met

- The stock flow leaves net clk bare by default: buffer_ports skips clock inputs, and the tree builder says
  `[WARNING CTS-0041] Net "clk" has 1 sinks. Skipping...`.
- The tree builder moves the clock gate toward its flops (u_cg went from beside the pin, after detailed
  placement, to the core's middle in 4_1_cts.odb); hence the move after it.
- 6_final.v is written with `-remove_cells [find_physical_only_masters]`: no tap or fill cells. The netlist
  for SPICE is written again from 6_final.odb (flow/write_netlist.tcl).
- `insert_buffer -net clk -buffer_cell ...` without `-buffer_name` crashes OpenROAD 26Q2 (signal 11 in
  odb::dbBlock::makeNewInstName); with `-buffer_name` it works. The planted fault uses the latter.
- The flow's `make lvs` was not used.
