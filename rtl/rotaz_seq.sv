// ROTAZ sequencer
`timescale 1ns/1ps
`default_nettype none

module rotaz_seq #(
    parameter int N_AZ    = 8,     // auto-zero cycles: 800 ns at 10 MHz, bias within 1% by 500 ns, then the loop
    parameter int N_AMP   = 5,     // amplify cycles: 500 ns, after OUT is within 0.1% of its settled value
    parameter int N_VALID = 1000   // cycles VALID stays high: 100 us, while X's leakage droops OUT < 0.72 mV
) (
    input  wire       clk,         // 10 MHz, ungated: reaches the clock-gate cell only
    input  wire       rst_n,       // asserts asynchronously, released through two flops
    input  wire       en,          // synchronous to clk; its release is timed as an input
    input  wire [4:0] trim_in,     // sampled at OFF -> AZ and held: a change while en is high waits
    input  wire       gain,        // 0 = gain 8, 1 = gain 4: passed to g4 in OFF, frozen through a conversion
    output logic      bias_en,
    output logic      ph,
    output logic      valid,
    output logic [4:0] trim,
    output wire       g4           // the core's gain-4 select (BB on VREF, P1B and P2B low)
);
    // One down-counter serves all three timed states; it is wide enough for the longest.
    localparam int NMAX = (N_VALID > N_AZ) ? ((N_VALID > N_AMP) ? N_VALID : N_AMP)
                                           : ((N_AZ > N_AMP) ? N_AZ : N_AMP);
    localparam int CW = (NMAX > 1) ? $clog2(NMAX) : 1;

    // OFF -> AZ (N_AZ cycles: bias_en = 1, ph = 0) -> AMP (N_AMP cycles: ph = 1) -> VALID (valid = 1)
    // -> HOLD after N_VALID cycles (valid = 0, ph = 1, bias_en = 1) until en falls. Codes 5, 6 and 7 are
    // illegal and go to OFF at the next edge; the outputs are separate flops, so an illegal code never
    // reaches them (they hold for that cycle, then clear).
    localparam logic [2:0] OFF   = 3'd0,
                           AZ    = 3'd1,
                           AMP   = 3'd2,
                           VALID = 3'd3,
                           HOLD  = 3'd4;   // window expired: valid = 0, output still driven, until en falls

    // ---- clock gate and reset synchroniser ------------------------------------------------
    logic [1:0] rst_sync;          // rst_sync[1] = reset released
    wire        rst_ok  = rst_sync[1];
    wire        cg_en   = en | ~rst_ok;
    wire        gclk;

    // The ungated clk drives only this cell and every flop is on gclk, so that in power-down (EN low,
    // reset released) nothing toggles. cg_en holds the gate open after RSTN rises until the synchroniser
    // has seen its two edges. The cell's latch is transparent while clk is low, so EN rising just after an
    // edge lets the next rising edge through: EN to the first state change takes at most one period.
    sky130_fd_sc_hd__dlclkp_1 u_cg (.GCLK(gclk), .GATE(cg_en), .CLK(clk));

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    // The FSM and its outputs clear asynchronously while en is low or the reset is not released, so the
    // host may stop CLK with EN low.
    wire run_n = en & rst_ok;

    // ---- state machine ----------------------------------------------------------------------
    logic [2:0]      state, state_nx;
    logic [CW-1:0]   cnt, cnt_nx;

    always_comb begin
        state_nx = state;
        cnt_nx   = cnt - 1'b1;
        case (state)
            OFF: begin                              // run_n high: a conversion starts
                state_nx = AZ;
                cnt_nx   = CW'(N_AZ - 1);
            end
            AZ:    if (cnt == '0) begin state_nx = AMP;   cnt_nx = CW'(N_AMP - 1);   end
            AMP:   if (cnt == '0) begin state_nx = VALID; cnt_nx = CW'(N_VALID - 1); end
            VALID: if (cnt == '0) begin state_nx = HOLD;  cnt_nx = '0;               end
            HOLD:  begin state_nx = HOLD; cnt_nx = '0; end
            default: begin state_nx = OFF; cnt_nx = '0; end
        endcase
    end

    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            state   <= OFF;
            cnt     <= '0;
            bias_en <= 1'b0;
            ph      <= 1'b0;
            valid   <= 1'b0;
            trim    <= 5'd0;
        end else begin
            state   <= state_nx;
            cnt     <= cnt_nx;
            // Outputs are registered from the next state: each is one flop, free of glitches.
            bias_en <= (state_nx != OFF);
            ph      <= (state_nx == AMP) || (state_nx == VALID) || (state_nx == HOLD);
            valid   <= (state_nx == VALID);
            if (state == OFF) trim <= trim_in;      // sampled when a conversion starts
        end

    // ---- gain select ---------------------------------------------------------------------------
    // g4 follows GAIN while the sequencer is in OFF (bias_en low: EN low, reset, or the cycle after an illegal
    // code), so that the core's BB already rests in its mode's position in power-down, and freezes as bias_en
    // rises at a conversion's first edge: nothing in the core moves at that edge but the bias. A kit latch,
    // transparent while GATE_N (bias_en) is low; it closes with its output equal to its input, so g4 cannot
    // glitch there. It is instantiated, as the clock gate is, so that synthesis keeps it as written.
    sky130_fd_sc_hd__dlxtn_1 u_g4 (.Q(g4), .D(gain), .GATE_N(bias_en));

`ifndef SYNTHESIS
    initial begin
        if (N_AZ < 1 || N_AMP < 1 || N_VALID < 1)
            $fatal(1, "rotaz_seq: N_AZ, N_AMP and N_VALID must be at least 1");
    end
`endif
endmodule

`default_nettype wire
