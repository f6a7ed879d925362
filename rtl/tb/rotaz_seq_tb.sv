// ROTAZ sequencer bench
`timescale 1ns/1ps
`default_nettype none

// Two designs run side by side on the same inputs, each against its own reference model: the product
// parameters (8, 5, 1000) and a short set (2, 1, 3) on which the random phase also reaches the end of the
// VALID window. Directed cases first: reset at power-up with EN high and with EN low (GAIN high); a normal
// conversion with its edge times, GAIN changed together with EN rising; GAIN changed mid-conversion; EN low with
// the clock stopped, GAIN changed there and in power-down with the clock running; restart, GAIN changed while EN
// is high with the clock still stopped; forced illegal state codes, GAIN changed around them; RSTN low
// mid-conversion with GAIN high; TRIM and GAIN changed while EN is high; VALID window expiry. Then a fixed-seed
// random phase that toggles EN, TRIM, GAIN and RSTN. Outputs (g4 among them) are compared with the models every
// 5 ns (0.5 ns after the 1 ns grid on which every input and clock edge lies); every flop-clock edge in
// power-down is a failure, and so is any move of g4 while bias_en is high. The last two lines printed are
// `failures = N` (row seq_bench) and `unknown_outputs = N` (row seq_reset, g4 included).
module rotaz_seq_tb;
    localparam int T       = 100;                 // 10 MHz
    localparam int N_AZ    = 8,  N_AMP  = 5, N_VALID  = 1000;
    localparam int S_AZ    = 2,  S_AMP  = 1, S_VALID  = 3;
    localparam int RANDOM_CYCLES = 4000;

    int failures = 0;
    int unknown_outputs = 0;
    int compares = 0;
    bit after_reset = 0;       // unknown outputs count from the first reset on
    bit check_on = 0;          // model comparisons run once both sides are defined

    // ---- stimulus -----------------------------------------------------------------------
    logic       clk = 1'b0;
    bit         clk_run = 1'b1;
    logic       rst_n = 1'b1;  // power-up: the flops start unknown, RSTN not yet low
    logic       en = 1'b1;     // and EN high, as when the supply ramps with EN tied high
    logic [4:0] trim_in = 5'b01001;
    logic       gain = 1'b1;   // gain 4 at power-up: the reset must bring g4 to it without an edge

    always #(T/2) if (clk_run) clk = ~clk;

    // ---- designs and models -------------------------------------------------------------
    wire       b_d, p_d, v_d, g_d, b_m, p_m, v_m, g_m, def_m;
    wire [4:0] t_d, t_m;
    wire       b_d2, p_d2, v_d2, g_d2, b_m2, p_m2, v_m2, g_m2, def_m2;
    wire [4:0] t_d2, t_m2;

`ifndef GATES
    rotaz_seq #(.N_AZ(N_AZ), .N_AMP(N_AMP), .N_VALID(N_VALID)) dut (
        .clk, .rst_n, .en, .trim_in, .gain, .bias_en(b_d), .ph(p_d), .valid(v_d), .trim(t_d), .g4(g_d));
`else
    rotaz_seq dut (     // synthesised with the default (product) parameters
        .clk, .rst_n, .en, .trim_in, .gain, .bias_en(b_d), .ph(p_d), .valid(v_d), .trim(t_d), .g4(g_d));
`endif
    rotaz_seq_model #(.N_AZ(N_AZ), .N_AMP(N_AMP), .N_VALID(N_VALID)) model (
        .clk, .rst_n, .en, .trim_in, .gain, .bias_en(b_m), .ph(p_m), .valid(v_m), .trim(t_m), .g4(g_m),
        .defined(def_m));
`ifndef GATES
    rotaz_seq #(.N_AZ(S_AZ), .N_AMP(S_AMP), .N_VALID(S_VALID)) dut2 (
        .clk, .rst_n, .en, .trim_in, .gain, .bias_en(b_d2), .ph(p_d2), .valid(v_d2), .trim(t_d2), .g4(g_d2));
`else
    // Gate-level run (-DGATES, the synthesised netlist as dut): the netlist has the product
    // parameters only, so the short design is its own model here, and the cases that force
    // registers (illegal codes, power-up scrambles) are left to the RTL run.
    assign {b_d2, p_d2, v_d2, t_d2, g_d2} = {b_m2, p_m2, v_m2, t_m2, g_m2};
`endif
    rotaz_seq_model #(.N_AZ(S_AZ), .N_AMP(S_AMP), .N_VALID(S_VALID)) model2 (
        .clk, .rst_n, .en, .trim_in, .gain, .bias_en(b_m2), .ph(p_m2), .valid(v_m2), .trim(t_m2), .g4(g_m2),
        .defined(def_m2));

    // ---- checking -----------------------------------------------------------------------
    task automatic fail(string what);
        failures++;
        if (failures <= 30) $display("FAIL %0d ns: %s", $time, what);
    endtask

    function automatic bit known(logic [8:0] v);
        return !$isunknown(v);
    endfunction

    // Strobe: 0.5 ns after every 5 ns grid point.
    initial begin
        #0.5;
        forever begin
            if (after_reset) begin
                if (!known({b_d, p_d, v_d, t_d, g_d}) || !known({b_d2, p_d2, v_d2, t_d2, g_d2})) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("UNKNOWN %0d ns: main %b%b%b %b %b, short %b%b%b %b %b", $time,
                                 b_d, p_d, v_d, t_d, g_d, b_d2, p_d2, v_d2, t_d2, g_d2);
                end
            end
            if (check_on) begin
                compares++;
                if (def_m && {b_d, p_d, v_d, t_d, g_d} !== {b_m, p_m, v_m, t_m, g_m})
                    fail($sformatf("main: design bias_en ph valid trim g4 = %b %b %b %b %b, model %b %b %b %b %b",
                                   b_d, p_d, v_d, t_d, g_d, b_m, p_m, v_m, t_m, g_m));
                if (def_m2 && {b_d2, p_d2, v_d2, t_d2, g_d2} !== {b_m2, p_m2, v_m2, t_m2, g_m2})
                    fail($sformatf("short: design bias_en ph valid trim g4 = %b %b %b %b %b, model %b %b %b %b %b",
                                   b_d2, p_d2, v_d2, t_d2, g_d2, b_m2, p_m2, v_m2, t_m2, g_m2));
            end
            #5;
        end
    end

    // Power-down: EN low with the reset released, no flop may see a clock edge.
    always @(posedge dut.gclk)
        if (after_reset && en === 1'b0 && dut.rst_ok === 1'b1) fail("main: flop clock edge in power-down");
`ifndef GATES
    always @(posedge dut2.gclk)
        if (after_reset && en === 1'b0 && dut2.rst_ok === 1'b1) fail("short: flop clock edge in power-down");
`endif

    // g4 is frozen while bias_en is high (a conversion): any move of it there is a failure, whatever the models
    // say, and so is a move at the very step bias_en rises (the core's BB would swing at the first edge).
    int g4_moves_off = 0;      // moves of the main design's g4 with bias_en low (GAIN followed in off)
    always @(g_d)
        if (after_reset && !$isunknown(g_d)) begin
            if (b_d === 1'b1) fail("main: g4 moved while bias_en is high");
            else if (b_d === 1'b0) g4_moves_off++;
        end
    realtime t_g4_move = -1.0;
    always @(g_d) t_g4_move = $realtime;
    always @(posedge b_d) begin
        realtime t_rise;
        t_rise = $realtime;
        #0.2;
        // Inputs change 2 ns after an edge, so in off g4 last moved at least 1 ns before the edge that rises bias_en.
        if (after_reset && b_d === 1'b1 && t_g4_move >= t_rise - 0.5) fail("main: g4 moved as bias_en rose");
    end
`ifndef GATES
    always @(g_d2)
        if (after_reset && !$isunknown(g_d2) && b_d2 === 1'b1) fail("short: g4 moved while bias_en is high");
`endif

    // Edge times of the main design, for the directed timing checks.
    realtime t_en_rise, t_bias_rise, t_ph_rise, t_valid_rise, t_valid_fall;
    always @(posedge en)    t_en_rise    = $realtime;
    always @(posedge b_d)   t_bias_rise  = $realtime;
    always @(posedge p_d)   t_ph_rise    = $realtime;
    always @(posedge v_d)   t_valid_rise = $realtime;
    always @(negedge v_d)   t_valid_fall = $realtime;

    task automatic expect_outputs(string what, logic b, logic p, logic v);
        if ({b_d, p_d, v_d} !== {b, p, v})
            fail($sformatf("%s: bias_en ph valid = %b%b%b, expected %b%b%b", what, b_d, p_d, v_d, b, p, v));
    endtask

    task automatic expect_g4(string what, logic g);
        if (g_d !== g) fail($sformatf("%s: g4 = %b, expected %b", what, g_d, g));
    endtask

    // ---- stimulus helpers: inputs change 2 ns after a rising edge (EN is synchronous) ----------
    task automatic cycles(int n);
        repeat (n) @(posedge clk);
        #2;
    endtask

    task automatic stop_clock();       // stops with CLK low
        @(negedge clk);
        clk_run = 0;
        #1;
    endtask

    task automatic start_clock();
        clk_run = 1;
    endtask

    // An illegal code in both designs' state registers, as a flipped or never-reset state would be.
    logic [2:0] illegal_code;
    int n_illegal = 0;         // illegal codes forced (none in the gate-level run)
    task force_illegal(logic [2:0] code);
`ifndef GATES
        illegal_code = code;
        force dut.state = illegal_code;
        force dut2.state = illegal_code;
        model.corrupt();
        model2.corrupt();
        n_illegal++;
        #1;
        release dut.state;
        release dut2.state;
`endif
    endtask

    // Power-up again: every flop unknown (with EN and RSTN high, as before a reset arrives). GAIN toggles while
    // bias_en is unknown, so that the g4 latch, whose state cannot be forced, holds an unknown too.
    task scramble();
`ifndef GATES
        logic g_new;
        g_new = ~g_d;          // unlike the latch's content: with its enable unknown, its output goes unknown
        force dut.state = 'x;   force dut.cnt = 'x;   force dut.rst_sync = 'x;
        force dut.bias_en = 'x; force dut.ph = 'x;    force dut.valid = 'x;  force dut.trim = 'x;
        force dut2.state = 'x;  force dut2.cnt = 'x;  force dut2.rst_sync = 'x;
        force dut2.bias_en = 'x; force dut2.ph = 'x;  force dut2.valid = 'x; force dut2.trim = 'x;
        #0.5;
        gain = g_new;
        #0.5;
        if (!$isunknown(g_d) || !$isunknown(g_d2)) fail("scramble: g4 still known (the reset test would not cover it)");
        release dut.state;   release dut.cnt;   release dut.rst_sync;
        release dut.bias_en; release dut.ph;    release dut.valid;  release dut.trim;
        release dut2.state;  release dut2.cnt;  release dut2.rst_sync;
        release dut2.bias_en; release dut2.ph;  release dut2.valid; release dut2.trim;
`endif
    endtask

    // One conversion from EN rising just after an edge, GAIN set together with it: checks the edge times
    // (EN to BIAS_EN <= 100 ns) and that g4 took the GAIN of the first edge.
    task automatic conversion(string what, logic [4:0] code, logic g);
        trim_in = code;
        gain = g;
        en = 1'b1;
        cycles(N_AZ + N_AMP + 3);
        if (t_bias_rise - t_en_rise > 100.0 || t_bias_rise < t_en_rise)
            fail($sformatf("%s: EN to bias_en %0.1f ns (budget 100 ns)", what, t_bias_rise - t_en_rise));
        if (t_ph_rise - t_bias_rise != N_AZ * T)
            fail($sformatf("%s: auto-zero lasted %0.1f ns, expected %0d", what, t_ph_rise - t_bias_rise, N_AZ * T));
        if (t_valid_rise - t_ph_rise != N_AMP * T)
            fail($sformatf("%s: amplify to VALID %0.1f ns, expected %0d", what, t_valid_rise - t_ph_rise, N_AMP * T));
        if (t_d !== code) fail($sformatf("%s: trim %b, expected %b", what, t_d, code));
        expect_outputs(what, 1, 1, 1);
        expect_g4($sformatf("%s, GAIN = %b set with EN", what, g), g);
    endtask

    // Edges into a conversion at which the illegal code is forced: AZ (first, last), AMP, VALID.
    function automatic int illegal_at(int i);
        case (i)
            0: return 1;
            1: return N_AZ;
            2: return N_AZ + 1;
            3: return N_AZ + N_AMP + 1;
            default: return N_AZ + N_AMP + 5;
        endcase
    endfunction

    int seed = 20240611;       // fixed seed: the random phase is the same on every run
    function automatic int rnd(int n);
        return $unsigned($random(seed)) % n;
    endfunction
    int n_rst = 0, n_stop = 0, n_conv = 0, n_expiry = 0;
    int n_gain = 0, n_gain_off = 0, n_gain_conv = 0, n_gain_en = 0, n_gain_stop = 0;

    initial begin
        // 1. Reset test at power-up, EN high and CLK running: the flops are unknown until RSTN
        //    falls; the outputs must then be known at once, without a clock edge.
        #23;
        rst_n = 1'b0;
        after_reset = 1;
        #1;
        expect_outputs("power-up, EN high, RSTN low", 0, 0, 0);
        expect_g4("power-up, EN high, RSTN low, GAIN high", 1);
        check_on = 1;
        // RSTN released mid-cycle with EN high: two edges to release, then a conversion.
        #230;
        rst_n = 1'b1;
        @(posedge v_d);
        // Edges at 350 and 450 ns release the reset; the one at 550 ns starts the conversion.
        if (t_bias_rise != 550.0) fail($sformatf("power-up: conversion started at %0.1f ns, expected 550", t_bias_rise));
        // GAIN falls mid-conversion: g4 keeps the gain of the conversion's first edge.
        gain = 1'b0;
        cycles(3);
        expect_g4("power-up conversion, GAIN low in VALID", 1);

        // 1b. Power-up with EN low: scramble, then EN falls; the outputs clear without an edge
        //     although the synchroniser is still unknown.
        check_on = 0;
        after_reset = 0;
        scramble();
        #3;
        en = 1'b0;
        #1;
        after_reset = 1;
        expect_outputs("power-up, EN low", 0, 0, 0);
        expect_g4("power-up, EN low", gain);
        if ($isunknown({t_d, t_d2})) fail("power-up, EN low: trim unknown");
        // 1c. Power-up with EN high, then RSTN low.
        en = 1'b1;
        #3;
        after_reset = 0;
        scramble();
        #3;
        rst_n = 1'b0;
        #1;
        after_reset = 1;
        expect_outputs("power-up, RSTN low", 0, 0, 0);
`ifndef GATES
        expect_g4("power-up, RSTN low, GAIN high", 1);   // the scramble set GAIN against the latch's 0
`endif
        check_on = 1;
        en = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(4);
        if (dut.rst_ok !== 1'b1) fail("reset not released after two edges");

        // 2. Normal conversion, TRIM = 10110, EN rising 2 ns after an edge, GAIN falling with it (gain 8). Then
        //    GAIN rises mid-conversion: it waits.
        gain = 1'b1;
        cycles(1);
        expect_g4("power-down, GAIN high", 1);
        conversion("normal conversion", 5'b10110, 1'b0);
        gain = 1'b1;
        cycles(10);
        expect_g4("GAIN high in VALID", 0);

        // 3. EN low with the clock stopped: outputs low with no edge, and held there.
        stop_clock();
        #20;
        en = 1'b0;
        #1;
        expect_outputs("EN low, clock stopped", 0, 0, 0);
        expect_g4("EN low, clock stopped: the GAIN that waited", 1);
        // GAIN changes with the clock stopped and EN low: g4 follows with no edge.
        #1000;
        gain = 1'b0;
        #1;
        expect_g4("GAIN low, EN low, clock stopped", 0);
        #999;
        expect_outputs("EN low, clock stopped, 2 us later", 0, 0, 0);
        gain = 1'b1;
        #1;
        expect_g4("GAIN high, EN low, clock stopped", 1);
        // The clock restarts with EN still low: no flop may toggle (checked by the monitor); GAIN changes between
        // edges and g4 follows at once.
        start_clock();
        cycles(10);
        #37;
        gain = 1'b0;
        #1;
        expect_g4("GAIN low in power-down, clock running", 0);
        cycles(10);
        expect_outputs("power-down, clock running", 0, 0, 0);

        // 4. Restart: N_AZ cycles of auto-zero before VALID.
        en = 1'b0;
        conversion("restart", 5'b00101, 1'b1);
        // EN falls while CLK is stopped, rises again, and CLK restarts with EN high:
        // the conversion starts from auto-zero, never with a stale VALID. GAIN changes with EN low and again
        // with EN high before the first edge: the sequencer is still off, so g4 follows both.
        stop_clock();
        #7;
        en = 1'b0;
        #1;
        expect_outputs("EN low, clock stopped in VALID", 0, 0, 0);
        gain = 1'b0;
        #1;
        expect_g4("GAIN low, EN low, clock stopped", 0);
        #300;
        en = 1'b1;
        #1;
        expect_outputs("EN high, clock still stopped", 0, 0, 0);
        #150;
        gain = 1'b1;
        #1;
        expect_g4("GAIN high, EN high before the first edge, clock stopped", 1);
        #150;
        start_clock();
        @(posedge b_d);
        #2;
        expect_outputs("restart with CLK: first edge", 1, 0, 0);
        expect_g4("restart with CLK: first edge", 1);
        gain = 1'b0;
        cycles(N_AZ - 1);
        expect_outputs("restart with CLK: last auto-zero cycle", 1, 0, 0);
        cycles(1);
        expect_outputs("restart with CLK: amplify", 1, 1, 0);
        cycles(N_AMP);
        expect_outputs("restart with CLK: valid", 1, 1, 1);
        expect_g4("restart with CLK: GAIN low in auto-zero waited", 1);

`ifndef GATES
        // 5. Forced illegal codes, in each legal state of the main design.
        for (int code = 5; code <= 7; code++) begin
            for (int i = 0; i < 5; i++) begin
                int after;
                logic g_frozen;
                after = illegal_at(i);
                en = 1'b0;
                cycles(2);
                gain = 1'(code + i);
                en = 1'b1;
                cycles(after);
                // GAIN changes in the conversion the illegal code ends: it waits until the code has gone to off.
                gain = ~gain;
                #1;
                expect_g4($sformatf("illegal code %0d: GAIN changed before it", code), ~gain);
                force_illegal(3'(code));
                cycles(1);
                expect_outputs($sformatf("illegal code %0d: next edge", code), 0, 0, 0);
                expect_g4($sformatf("illegal code %0d: off, g4 follows GAIN", code), gain);
                if (dut.state !== 3'd0) fail($sformatf("illegal code %0d did not go to OFF", code));
                cycles(1);
                expect_outputs($sformatf("illegal code %0d: restart", code), 1, 0, 0);
                g_frozen = gain;
                gain = ~gain;
                cycles(N_AZ + N_AMP);
                expect_outputs($sformatf("illegal code %0d: valid after restart", code), 1, 1, 1);
                expect_g4($sformatf("illegal code %0d: g4 after restart", code), g_frozen);
            end
        end

`endif

        // 6. RSTN low mid-conversion (asynchronous: 37 ns into a cycle), EN high throughout; GAIN rose in the
        //    conversion and waited: RSTN low passes it to g4 at once.
        en = 1'b0;
        cycles(2);
        gain = 1'b0;
        en = 1'b1;
        cycles(N_AZ + 2);
        gain = 1'b1;
        #1;
        expect_g4("GAIN high mid-conversion", 0);
        #34;
        rst_n = 1'b0;
        #1;
        expect_outputs("RSTN low mid-conversion", 0, 0, 0);
        expect_g4("RSTN low mid-conversion, GAIN high", 1);
        #140;
        rst_n = 1'b1;
        @(posedge v_d);
        if (t_ph_rise - t_bias_rise != N_AZ * T) fail("after RSTN: auto-zero length");
        expect_g4("after RSTN, GAIN high", 1);
        cycles(2);

        // 7. TRIM and GAIN changed while EN is high: held until the next conversion (g4 follows GAIN again as
        //    soon as EN falls).
        en = 1'b0;
        cycles(2);
        trim_in = 5'b11000;
        gain = 1'b0;
        en = 1'b1;
        cycles(2);
        trim_in = 5'b00111;
        gain = 1'b1;
        cycles(N_AZ + N_AMP + 4);
        if (t_d !== 5'b11000) fail($sformatf("TRIM changed while EN high: trim %b, expected 11000", t_d));
        expect_g4("GAIN changed while EN high", 0);
        en = 1'b0;
        #1;
        expect_g4("EN low after a GAIN change", 1);
        cycles(2);
        en = 1'b1;
        cycles(2);
        if (t_d !== 5'b00111) fail($sformatf("TRIM at the next conversion: trim %b, expected 00111", t_d));
        expect_g4("GAIN at the next conversion", 1);

        // 8. VALID window expiry: VALID falls after N_VALID cycles; bias and PH stay until EN falls.
        cycles(N_AZ + N_AMP + N_VALID + 10);
        if (t_valid_fall - t_valid_rise != N_VALID * T)
            fail($sformatf("VALID window %0.1f ns, expected %0d", t_valid_fall - t_valid_rise, N_VALID * T));
        expect_outputs("after the VALID window", 1, 1, 0);
        gain = 1'b0;
        cycles(100);
        expect_outputs("after the VALID window, 100 cycles on", 1, 1, 0);
        expect_g4("GAIN low after the VALID window", 1);
`ifndef GATES
        force_illegal(3'd6);
        cycles(2);
        expect_outputs("illegal code in HOLD, restart", 1, 0, 0);
        expect_g4("illegal code in HOLD, restart: the GAIN that waited", 0);
`endif
        en = 1'b0;
        cycles(1);
        expect_outputs("EN low after the window", 0, 0, 0);
        expect_g4("EN low after the window", 0);

        // 9. Random phase, fixed seed: EN, TRIM, GAIN, RSTN (asynchronous), clock stops with EN low (GAIN may
        //    change there too), and illegal codes, over RANDOM_CYCLES cycles.
        for (int c = 0; c < RANDOM_CYCLES; c++) begin
            int r;
            r = rnd(1000);
            if (r < 30) begin
                en = ~en;
                if (en) n_conv++;
                if (en && rnd(2)) begin gain = ~gain; n_gain++; n_gain_en++; end
            end
            if (rnd(10) == 0) trim_in = 5'(rnd(32));
            if (rnd(12) == 0) begin
                gain = ~gain;
                n_gain++;
                if (en === 1'b0) n_gain_off++;
                else if (b_d === 1'b1) n_gain_conv++;
            end
            if (r >= 990 && en && dut.rst_ok === 1'b1) begin
                force_illegal(3'(5 + rnd(3)));
            end
            if (r >= 980 && r < 985) begin      // RSTN pulse, released 5..94 ns into a cycle
                #(rnd(40) + 3);
                rst_n = 1'b0;
                cycles(1 + rnd(3));
                #(rnd(40) + 3);
                rst_n = 1'b1;
                n_rst++;
            end
            if (r >= 950 && r < 975 && !en) begin   // the host stops CLK in power-down
                stop_clock();
                #(rnd(900) + 10);
                if (rnd(2)) en = 1'b1;  // EN may rise while CLK is stopped
                if (rnd(2)) begin gain = ~gain; n_gain++; n_gain_stop++; end
                #(rnd(400) + 10);
                start_clock();
                n_stop++;
            end
            if (v_d2 === 1'b0 && p_d2 === 1'b1) n_expiry++;
            cycles(1);
        end
        en = 1'b0;
        cycles(3);

        $display("coverage: %0d compares; random phase: %0d conversions; %0d illegal codes in all; %0d RSTN pulses, %0d clock stops, %0d short-window cycles expired",
                 compares, n_conv, n_illegal, n_rst, n_stop, n_expiry);
        $display("coverage: random phase: %0d GAIN changes (%0d with EN low, %0d in a conversion, %0d with EN rising, %0d with the clock stopped); %0d moves of g4 with bias_en low in all",
                 n_gain, n_gain_off, n_gain_conv, n_gain_en, n_gain_stop, g4_moves_off);
        if (compares < 10000 || n_conv < 20 || n_expiry < 10 || n_rst < 5 || n_stop < 5) fail("the bench covered too little");
        if (n_gain < 200 || n_gain_off < 50 || n_gain_conv < 50 || n_gain_en < 5 || n_gain_stop < 5 || g4_moves_off < 100)
            fail("the bench changed GAIN too little");
`ifndef GATES
        if (n_illegal < 20) fail("the bench forced too few illegal codes");
`endif
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A bench that hangs must not pass.
    initial begin
        #20ms;
        fail("the bench did not finish within 20 ms of simulated time (a wait that never ended)");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule

`default_nettype wire
