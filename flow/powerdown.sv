// napix fsm power-down activity

`timescale 1ns / 1ps

module powerdown;

    localparam realtime PERIOD = 50.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       PDN = 1'b0;
    logic       FAST = 1'b0;
    logic       CMP = 1'b0;
    logic [8:0] EXP = 9'd100;
    wire        RST, SH, AZ, INT, DEINT, PDA, VALID, READY;
    wire  [7:0] CODE;

    napix_fsm dut (
        .CLK(CLK), .RST_N(RST_N), .PDN(PDN), .FAST(FAST), .EXP(EXP), .CMP(CMP),
        .RST(RST), .SH(SH), .AZ(AZ), .INT(INT), .DEINT(DEINT), .PDA(PDA),
        .CODE(CODE), .VALID(VALID), .READY(READY)
    );

    always #(PERIOD / 2) CLK = !CLK;

    initial begin
        // run into the first frame
        #(3 * PERIOD) RST_N = 1'b1;
        wait (READY);
        wait (INT);
        $display("powerdown: netlist reached Integrate at %0.0f ns", $realtime);

        // power down and let the outputs settle
        PDN = 1'b1;
        #(10 * PERIOD);
        if (PDA !== 1'b1 || RST !== 1'b1 || SH !== 1'b0 || READY !== 1'b0)
            $fatal(1, "powerdown: netlist did not reach its power-down levels");

        // record 1000 clocks of power-down
        $display("powerdown: recording 1000 clocks of power-down");
        $dumpfile("powerdown.vcd");
        $dumpvars(0, dut);
        #(1000 * PERIOD);
        $dumpflush;
        $finish;
    end

    // stop a netlist that never gets there
    initial begin
        #(5000 * PERIOD);
        $fatal(1, "powerdown: netlist never reached power-down");
    end

endmodule
