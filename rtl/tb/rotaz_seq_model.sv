// Reference model of the ROTAZ sequencer, cycle-level, written from the plan's words rather than
// from the RTL's state machine (the ROTAZ plan, section 2; review finding R6):
//   k counts the clock edges of the current conversion (0 = off).
//   bias_en = k >= 1;  ph = k > N_AZ;  valid = N_AZ + N_AMP < k <= N_AZ + N_AMP + N_VALID;
//   trim = trim_in taken on the edge that starts the conversion (k: 0 -> 1), 0 while off.
//   k is 0 while en is low or the reset is not released (no edge needed); the reset is
//   released on the second edge after rst_n rises.
// The clock gate is not modelled: it only stops edges that would change nothing.
// corrupt() stands for an illegal state code in the design: the outputs are then not defined
// until the next edge, which goes to off (k = 0), and the edge after that starts a conversion.
`timescale 1ns/1ps

module rotaz_seq_model #(parameter int N_AZ = 8, N_AMP = 5, N_VALID = 1000) (
    input  wire       clk, rst_n, en,
    input  wire [4:0] trim_in,
    output wire       bias_en, ph, valid,
    output wire [4:0] trim,
    output wire       defined       // 0 while the design holds an illegal code
);
    localparam int K_END = N_AZ + N_AMP + N_VALID + 1;   // k saturates here: window expired

    int        k;          // edges into the conversion
    int        edges;      // edges since rst_n rose, up to 2
    logic      illegal;
    logic [4:0] trim_held;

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
            if (k == 0) trim_held <= trim_in;
            if (k < K_END) k <= k + 1;
        end

    task automatic corrupt();
        illegal = 1'b1;
    endtask

    assign bias_en = (k >= 1);
    assign ph      = (k > N_AZ);
    assign valid   = (k > N_AZ + N_AMP) && (k <= N_AZ + N_AMP + N_VALID);
    assign trim    = trim_held;
    assign defined = !illegal;
endmodule
