// napix frame controller, co-simulation wrapper

`timescale 1ns / 1ps

// Keep one input and one output vector because Verilator's wrapper reorders ports.
module napix_fsm_cosim #(
    parameter int WAKE_CLOCKS = 196
) (
    input  logic [13:0] inputs,
    output logic [15:0] outputs
);

    napix_fsm #(.WAKE_CLOCKS(WAKE_CLOCKS)) fsm (
        .CLK   (inputs[13]),
        .RST_N (inputs[12]),
        .PDN   (inputs[11]),
        .FAST  (inputs[10]),
        .CMP   (inputs[9]),
        .EXP   (inputs[8:0]),
        .RST   (outputs[15]),
        .SH    (outputs[14]),
        .AZ    (outputs[13]),
        .INT   (outputs[12]),
        .DEINT (outputs[11]),
        .PDA   (outputs[10]),
        .READY (outputs[9]),
        .VALID (outputs[8]),
        .CODE  (outputs[7:0])
    );

endmodule
