module sequencer (
    input  logic clk,
    input  logic pd,
    output logic en_bias,
    output logic en_tia,
    output logic en_lnta,
    output logic en_lo,
    output logic ready
);

    // slots at 26 MHz, 38.46 ns a cycle
    localparam int SYNC_STAGES = 2;  // release of pd, against metastability
    localparam int BIAS_CYCLES = 5;  // constant-gm bias, 144 ns worst at slow_hot
    localparam int TIA_CYCLES = 10;  // tia 280 ns, lnta dc blocks 483 ns after en_bias, slow_cold
    localparam int LNTA_CYCLES = 2;  // lnta cascodes, 42 ns worst at slow_cold
    localparam int READY_CYCLES = 8;  // gate bias 145 ns, baseband envelope 137 ns, slow_hot

    // count since en_bias at which each later output rises
    localparam int COUNT_BITS = $clog2(BIAS_CYCLES + TIA_CYCLES + LNTA_CYCLES + READY_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] TIA_AT = COUNT_BITS'(BIAS_CYCLES);
    localparam logic [COUNT_BITS-1:0] LNTA_AT = COUNT_BITS'(BIAS_CYCLES + TIA_CYCLES);
    localparam logic [COUNT_BITS-1:0] LO_AT = COUNT_BITS'(BIAS_CYCLES + TIA_CYCLES + LNTA_CYCLES);
    localparam logic [COUNT_BITS-1:0] READY_AT =
        COUNT_BITS'(BIAS_CYCLES + TIA_CYCLES + LNTA_CYCLES + READY_CYCLES);

    logic [SYNC_STAGES-1:0] release_sync;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    // pd clears at once, its release is synchronised
    always_ff @(posedge clk or posedge pd)
        if (pd)
            release_sync <= '0;
        else
            release_sync <= {release_sync[SYNC_STAGES-2:0], 1'b1};

    assign en_bias = release_sync[SYNC_STAGES-1];
    assign count_next = count + 1'b1;

    // slot count, held once ready is up
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            count <= '0;
            en_tia <= 1'b0;
            en_lnta <= 1'b0;
            en_lo <= 1'b0;
            ready <= 1'b0;
        end else if (en_bias && !ready) begin
            count <= count_next;
            en_tia <= count_next >= TIA_AT;
            en_lnta <= count_next >= LNTA_AT;
            en_lo <= count_next >= LO_AT;
            ready <= count_next >= READY_AT;
        end

endmodule
