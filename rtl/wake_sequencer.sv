`timescale 1ns/1ps

module wake_sequencer #(
    parameter int HOLD_CYCLES  = 40,
    parameter int READY_CYCLES = 72
) (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    output logic clamp,
    output logic ready
);

    localparam int LIMIT = (HOLD_CYCLES > READY_CYCLES) ? HOLD_CYCLES : READY_CYCLES;
    localparam int WIDTH = (LIMIT < 1) ? 1 : $clog2(LIMIT + 1);

    logic             reset;
    logic             gated_clk;
    logic [1:0]       release_sync;
    logic             running;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // kept as always_comb so that it is evaluated at time zero after the flops
    // wait on their edges, otherwise a simulator misses a reset present at start
    always_comb
        reset = pd | ~bias_ok;

    // Static clock gate, instantiated as a cell so that synthesis keeps it, with pd on
    // the inverting input so that nothing on the clk side switches in power-down.
    // A runt edge when pd changes is harmless, because the reset holds every flop
    // until bias_ok rises.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2b_1 clock_gate (
        .A_N(pd),
        .B  (clk),
        .X  (gated_clk)
    );
`else
    assign gated_clk = clk & ~pd;
`endif

    // reset release synchroniser
    always_ff @(posedge gated_clk or posedge reset)
        if (reset)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // hold and ready count
    // the count and both outputs are reset from the synchroniser output, so
    // assertion stays asynchronous while the release meets recovery timing
    assign count_next = (count == LIMIT) ? count : count + 1'b1;

    always_ff @(posedge gated_clk or negedge running)
        if (!running) begin
            count <= '0;
            clamp <= 1'b1;
            ready <= 1'b0;
        end else begin
            count <= count_next;
            clamp <= (count_next < HOLD_CYCLES);
            ready <= (count_next >= READY_CYCLES);
        end

endmodule
