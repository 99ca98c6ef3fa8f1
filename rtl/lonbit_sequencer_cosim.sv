// ============================================================================
// lonbit_sequencer_cosim.sv   sequencer packed into two vectors for d_cosim
// ============================================================================

`timescale 1ps / 1ps

// d_cosim maps the first bit of each port list in the deck onto the leftmost
// bit of the vector, so the concatenations below follow the deck's order.
module lonbit_sequencer_cosim (
    input  logic [23:0] inputs,
    output logic [23:0] outputs
);

    logic        clk, rst_n, cs, we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        pre_n, wl_en, sae, wd_en;
    logic [3:0]  addr_q;
    logic [15:0] din_q;

    assign {clk, rst_n, cs, we, addr, din} = inputs;
    assign outputs = {pre_n, wl_en, sae, wd_en, addr_q, din_q};

    lonbit_sequencer sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .cs     (cs),
        .we     (we),
        .addr   (addr),
        .din    (din),
        .pre_n  (pre_n),
        .wl_en  (wl_en),
        .sae    (sae),
        .wd_en  (wd_en),
        .addr_q (addr_q),
        .din_q  (din_q)
    );

endmodule
