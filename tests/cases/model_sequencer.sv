module sequencer (
    input  logic clk,
    input  logic pd,
    output logic en_bias
);

    // slots at 26 MHz
    localparam int SYNC_STAGES = 2;  // release of pd
    localparam int BIAS_CYCLES = 3;
    localparam int TIA_CYCLES = 13;  // tia
    localparam int LNTA_CYCLES = 14;
    localparam int READY_CYCLES = 10;

    assign en_bias = !pd;

endmodule
