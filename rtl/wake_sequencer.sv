`timescale 1ns/1ps

module wake_sequencer #(
    parameter int HOLD_CYCLES     = 40,
    parameter int READY_CYCLES    = 72,
    parameter int READY_CYCLES_X4 = READY_CYCLES,
    parameter int SETTLE_CYCLES   = 8
) (
    input  logic clk,
    input  logic pd,
    input  logic bias_ok,
    input  logic gsel,
    output logic clamp,
    output logic ready,
    output logic gain
);

    localparam int WAKE_LIMIT = (READY_CYCLES > READY_CYCLES_X4) ? READY_CYCLES : READY_CYCLES_X4;
    localparam int LIMIT = (HOLD_CYCLES > WAKE_LIMIT) ? HOLD_CYCLES : WAKE_LIMIT;
    localparam int WIDTH = (LIMIT < 1) ? 1 : $clog2(LIMIT + 1);
    localparam int SETTLE_WIDTH = (SETTLE_CYCLES < 1) ? 1 : $clog2(SETTLE_CYCLES + 1);

    logic                    reset;
    logic                    gated_clk;
    logic [1:0]              release_sync;
    logic [1:0]              gsel_sync;
    logic                    running;
    logic [WIDTH-1:0]        count;
    logic [WIDTH-1:0]        count_next;
    logic [SETTLE_WIDTH-1:0] settle;
    logic [SETTLE_WIDTH-1:0] settle_next;
    logic                    gain_change;
    logic [WIDTH-1:0]        wake_cycles;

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

    // gsel synchroniser
    // released with the reset rather than with running, so that the gain register
    // has gsel on the third clock edge after the release
    always_ff @(posedge gated_clk or posedge reset)
        if (reset)
            gsel_sync <= 2'b00;
        else
            gsel_sync <= {gsel_sync[0], gsel};

    // hold, ready and settle counts
    // the counts and the outputs are reset from the synchroniser output, so
    // assertion stays asynchronous while the release meets recovery timing
    assign count_next = (count == LIMIT) ? count : count + 1'b1;
    assign gain_change = gsel_sync[1] != gain;
    assign settle_next = gain_change ? '0 : (settle == SETTLE_CYCLES) ? settle : settle + 1'b1;
    assign wake_cycles = gsel_sync[1] ? READY_CYCLES_X4 : READY_CYCLES;

    always_ff @(posedge gated_clk or negedge running)
        if (!running) begin
            count  <= '0;
            settle <= '0;
            clamp  <= 1'b1;
            ready  <= 1'b0;
            gain   <= 1'b0;
        end else begin
            count  <= count_next;
            settle <= settle_next;
            clamp  <= (count_next < HOLD_CYCLES);
            // the taps switch on the same edge that clears READY
            ready  <= !gain_change && (count_next >= wake_cycles) && (settle_next >= SETTLE_CYCLES);
            gain   <= gsel_sync[1];
        end

endmodule
