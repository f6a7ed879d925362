// ROTAZ sequencer reference model
`timescale 1ns/1ps

// Cycle-level, written from the sequencer's intended behaviour rather than from the RTL's state
// machine, so that a slip in the state machine shows as a mismatch. The clock gate is not modelled:
// it only stops edges that would change nothing.
module rotaz_seq_model #(parameter int N_AZ = 8, N_AMP = 5, N_VALID = 1000) (
    input  wire       clk, rst_n, en,
    input  wire [4:0] trim_in,
    input  wire       gain,
    output wire       bias_en, ph, valid,
    output wire [4:0] trim,
    output wire       g4,
    output wire       defined       // 0 while the design holds an illegal code
);
    localparam int K_END = N_AZ + N_AMP + N_VALID + 1;   // k saturates here: window expired

    int        k;          // clock edges into the current conversion (0 = off); 0 while en is low or
                           // the reset is not released, with no edge needed
    int        edges;      // edges since rst_n rose, up to 2: the reset is released on the second
    logic      illegal;
    logic [4:0] trim_held;
    logic       g4_held;   // GAIN as it stood at the edge that started the conversion

    wire released = (edges >= 2);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)          edges <= 0;
        else if (edges < 2)  edges <= edges + 1;

    always @(posedge clk or negedge en or negedge rst_n)
        if (!rst_n || !en || !released) begin
            k         <= 0;
            illegal   <= 1'b0;
            trim_held <= 5'd0;
        end else if (illegal) begin
            k         <= 0;            // an illegal code goes to off
            illegal   <= 1'b0;
        end else begin
            if (k == 0) begin                   // taken on the edge that starts the conversion
                trim_held <= trim_in;
                g4_held   <= gain;
            end
            if (k < K_END) k <= k + 1;
        end

    // An illegal state code in the design: its outputs are not defined until the next edge, which goes
    // to off (k = 0), and the edge after that starts a conversion.
    task automatic corrupt();
        illegal = 1'b1;
    endtask

    // bias_en = k >= 1; ph = k > N_AZ; valid = N_AZ + N_AMP < k <= N_AZ + N_AMP + N_VALID; trim 0 while off.
    // g4: GAIN itself while off (k = 0: EN low, reset, before the first edge, or after an illegal code), so that
    // the core rests in its mode's position in power-down; from the first edge on, GAIN as it was at that edge.
    assign bias_en = (k >= 1);
    assign ph      = (k > N_AZ);
    assign valid   = (k > N_AZ + N_AMP) && (k <= N_AZ + N_AMP + N_VALID);
    assign trim    = trim_held;
    assign g4      = (k == 0) ? gain : g4_held;
    assign defined = !illegal;
endmodule
