* ROTAZ bench harness
* Supplies, references, source impedances, clock, reset and the ADC load around the macro instance xdut. The
* including deck instantiates xdut (rotaz_cosim or rotaz_gates, ports as in spice/rotaz_cosim.spice), defines
* the stimulus sources on the nodes en_s (EN), inp_s and inn_s (inputs), trim0_s .. trim4_s (TRIM bits), and may
* move these parameters.
.param vddd=1.8 vcm_v=0.9 vref_v=0.4
* KLU as the linear solver for these transients: with the OTA and the bias extracted a trim deck ran in 55 s under
* Sparse 1.3 and in 25 s under KLU, with the same measures to 7 digits (corner3 of the trim bench at tt). The
* noise bench, whose .noise KLU gets wrong, does not include this harness.
.options klu
* supplies and grounds through 0.5 Ohm
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vssa vssa_s 0 0
rssa vssa_s vssa 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vssd vssd_s 0 0
rssd vssd_s vssd 0.5
* signal inputs and references through 1 kOhm
rinp inp_s inp 1k
rinn inn_s inn 1k
vcm vcm_s 0 {vcm_v}
rcm vcm_s vcm 1k
vref vref_s 0 {vref_v}
rref vref_s vref 1k
* digital inputs: clock through 50 Ohm with 1 ns edges; the rest through 1 kOhm
* Clock 10 MHz, rising edges at 50 ns + k x 100 ns. RSTN is released at 20 ns; a conversion's EN should rise
* 10 ns after a clock edge, as a host's register would.
vclk clk_s 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 20n 0 21n {vddd})
rrst rst_s rstn 1k
ren en_s en 1k
rgain gain_s gain 1k
rt0 trim0_s trim0 1k
rt1 trim1_s trim1 1k
rt2 trim2_s trim2 1k
rt3 trim3_s trim3 1k
rt4 trim4_s trim4 1k
* the ADC input: 1 pF kit MIM on OUT (22.2 um square: (22.35 um)^2 x 2 fF/um2)
xcl out vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* VALID's load: an estimated 10 fF of wire and gate at the host's flop
cvalid valid vssd 10f
