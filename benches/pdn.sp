* ROTAZ power-down current (row pdn)
.param vdd=1.8 vicm=0.8
.include harness.inc
* the macro with the flow's routed sequencer at transistor level; RSTN is released at 20 ns, EN stays low
.include ../spice/rotaz_gates.spice
xdut vdda vssa vddd vssd inp inn vcm vref out clk_g rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_gates
* the clock stops (low) after the edge at 4.45 us: a switch-free way is a second source gating it, so the
* macro's CLK is driven from the harness clock through a kit AND gate whose other input falls at 4.5 us.
* The gate is the host's, not the macro's: it runs on a supply and ground of its own, so that its switching
* current is not counted in VDDD.
vrun run_s 0 pwl(0 {vddd} 4.5u {vddd} 4.501u 0)
vhost vdd_host 0 {vddd}
xand clk run_s 0 0 vdd_host vdd_host clk_g sky130_fd_sc_hd__and2_1
ven en_s 0 0
vinp inp_s 0 {vicm}
vinn inn_s 0 {vicm}
vt0 trim0_s 0 0
vt1 trim1_s 0 0
vt2 trim2_s 0 0
vt3 trim3_s 0 0
vt4 trim4_s 0 {vddd}
* GAIN low: gain 8
vgain gain_s 0 0
.tran 1n 7u
* idd_ua: the mean of I(VDDA) + I(VDDD) over 20 whole clock periods (2.05 to 4.05 us), from this transient, since
* an operating point would leave the flops' state to chance; each supply apart (ia_ua from VDDA, id_ua from VDDD),
* and the same with the clock stopped from 4.5 us (idd_stopped_ua, no row): a host may stop CLK with EN low
.meas tran ia_ua avg par('-i(vdda) * 1e6') from=2.05u to=4.05u
.meas tran id_ua avg par('-i(vddd) * 1e6') from=2.05u to=4.05u
.meas tran idd_ua param='ia_ua + id_ua'
.meas tran ia_stopped_ua avg par('-i(vdda) * 1e6') from=5u to=7u
.meas tran id_stopped_ua avg par('-i(vddd) * 1e6') from=5u to=7u
.meas tran idd_stopped_ua param='ia_stopped_ua + id_stopped_ua'
.end
