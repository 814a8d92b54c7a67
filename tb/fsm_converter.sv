// napix converter model

`timescale 1ns / 1ps

module napix_converter_model #(
    parameter realtime COMPARATOR_DELAY = 36.0
) (
    input  logic AZ,
    input  logic INT,
    input  logic DEINT,
    output logic CMP
);

    // The testbench sets both currents in units of I_DEINT, so a summed current of N/64 reads code N.
    real sum_current = 0.0;
    real deint_current = 1.0;

    real     level = 0.0;
    real     rate = 0.0;
    realtime since = 0.0;
    logic    crossed = 1'b0;

    // integrate the steered currents on C_INT
    always @(AZ, INT, DEINT) begin
        level = level + rate * ($realtime - since);
        since = $realtime;
        rate = (INT ? sum_current : 0.0) - (DEINT ? deint_current : 0.0);
        if (AZ)
            level = 0.0;
    end

    // compare OUT against VCM every nanosecond
    always #1 crossed = !AZ && level + rate * ($realtime - since) < 0.0;

    assign #(COMPARATOR_DELAY) CMP = crossed;

endmodule
