// two wake-up counts, which the bench must refuse
module napix_fsm #(
    parameter int WAKE_CLOCKS = 197,
    parameter int WAKE_CLOCKS = 20
) ();
endmodule
