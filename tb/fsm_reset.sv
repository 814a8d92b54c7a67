// napix frame controller reset test

`timescale 1ns / 1ps

module fsm_reset;

    localparam realtime PERIOD = 50.0;

    logic       CLK = 1'bx;
    logic       RST_N = 1'b1;
    logic       PDN = 1'bx;
    logic       FAST = 1'bx;
    logic [8:0] EXP = 'x;
    logic       CMP = 1'bx;
    logic       RST, SH, AZ, INT, DEINT, PDA, VALID, READY;
    logic [7:0] CODE;

    napix_fsm dut (
        .CLK(CLK), .RST_N(RST_N), .PDN(PDN), .FAST(FAST), .EXP(EXP), .CMP(CMP),
        .RST(RST), .SH(SH), .AZ(AZ), .INT(INT), .DEINT(DEINT), .PDA(PDA),
        .CODE(CODE), .VALID(VALID), .READY(READY)
    );

    int samples = 0;
    int unknowns = 0;

    // count the unknown output bits
    task automatic sample(input string when);
        logic [15:0] outputs;
        int count;

        outputs = {RST, SH, AZ, INT, DEINT, PDA, READY, VALID, CODE};
        count = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        samples++;
        unknowns += count;
        if (count > 0)
            $display("fsm reset: %0d unknown outputs %b %s", count, outputs, when);
    endtask

    initial begin
        // assert reset with every other input unknown
        $display("fsm reset: RST_N asserted, CLK, PDN, FAST, CMP and EXP unknown");
        #20 RST_N = 1'b0;
        #5 sample("just after RST_N fell");

        // toggle an unknown clock in reset
        repeat (4) begin
            #(PERIOD / 2) CLK = 1'b0;
            #(PERIOD / 2) CLK = 1'bx;
            sample("with CLK toggling to X");
        end

        // run a known clock in reset with the data inputs unknown
        $display("fsm reset: 50 clocks in reset, PDN, FAST, CMP and EXP unknown");
        repeat (50) begin
            #(PERIOD / 2) CLK = 1'b1;
            #1 sample("in reset, after a rising edge");
            #(PERIOD / 2 - 1) CLK = 1'b0;
        end

        // release reset with known inputs and run through the first fast frames
        $display("fsm reset: RST_N released with known inputs and fast frames, 2500 clocks");
        PDN = 1'b0;
        FAST = 1'b1;
        CMP = 1'b0;
        EXP = 9'd100;
        #(PERIOD / 4) RST_N = 1'b1;
        #(PERIOD / 4);
        repeat (2500) begin
            #(PERIOD / 2) CLK = 1'b1;
            #1 sample("after reset, after a rising edge");
            #(PERIOD / 2 - 1) CLK = 1'b0;
        end

        $display("fsm reset: %0d samples, %0d unknown output bits", samples, unknowns);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
