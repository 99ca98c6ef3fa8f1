// ============================================================================
// lonbit_sequencer.sv   access sequencer of the SRAM macro
// ============================================================================

`timescale 1ps / 1ps

module lonbit_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        pre_n,
    output logic        wl_en,
    output logic        sae,
    output logic        wd_en,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q
);

    logic start;
    logic read_launch;
    logic write_launch;
    logic write_wordline;
    logic recover;
    logic control_clk;
    logic input_clk;
    logic data_clk;

    // Access start
    // pre_n is high from e0 to e4 and recover from e4 to e6, so cs is ignored
    // until the rising edge four periods after e0.
    assign start = cs & ~pre_n & ~recover;

    // Control clock
    // The control flops take their clock through a clock-gate cell as well,
    // held enabled, so that a read's wl_en never leaves ahead of addr_q.
    lonbit_clock_gate control_gate (
        .clk       (clk),
        .enable    (1'b1),
        .gated_clk (control_clk)
    );

    // Rising-edge control flops
    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            read_launch  <= 1'b0;
            write_launch <= 1'b0;
            pre_n        <= 1'b0;
            wd_en        <= 1'b0;
            recover      <= 1'b0;
        end else begin
            read_launch  <= start & ~we;
            write_launch <= start & we;
            pre_n        <= start | read_launch | write_launch;
            wd_en        <= (start & we) | write_launch;
            recover      <= pre_n & ~read_launch & ~write_launch;
        end
    end

    // Falling-edge control flops
    // Each D pin is wired straight to one rising-edge flop, because a half
    // period at ss leaves no room for a gate between them.
    always_ff @(negedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            sae            <= 1'b0;
            write_wordline <= 1'b0;
        end else begin
            sae            <= read_launch;
            write_wordline <= write_launch;
        end
    end

    // Wordline enable
    // A read holds wl_en from e0 to e1 and a write from e1 to e3. At any clock
    // edge at most one of the three terms moves, and each enters the gate
    // once, so wl_en cannot glitch (reset aside).
    assign wl_en = (read_launch & ~sae) | write_wordline;

    // Gated input registers
    // Each gate latches its enable while clk is low, so its registers see e0
    // only. The address registers take every access and the data registers
    // writes alone, because on a read din_q has no load that needs it.
    lonbit_clock_gate address_gate (
        .clk       (clk),
        .enable    (start),
        .gated_clk (input_clk)
    );

    lonbit_clock_gate #(.DRIVE(4)) data_gate (
        .clk       (clk),
        .enable    (start & we),
        .gated_clk (data_clk)
    );

    always_ff @(posedge input_clk or negedge rst_n) begin
        if (!rst_n)
            addr_q <= '0;
        else
            addr_q <= addr;
    end

    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n)
            din_q <= '0;
        else
            din_q <= din;
    end

endmodule
