// napix behavioural view bench

`timescale 1ns / 1ps

module view_bench #(
    parameter int CLOCK_LIMIT = 40000
);

    localparam realtime PERIOD = 50.0;
    localparam int TRANSISTOR_TOLERANCE = 1;
    localparam real CROSSING_TOLERANCE = 0.001;
    localparam real FAST_LEVEL = 9.39174;
    localparam int NONE = -1;


    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       PDN = 1'b0;
    logic       FAST = 1'b0;
    logic [8:0] EXP = 9'd59;
    logic [7:0] CODE;
    logic       VALID, READY;
    wire        VDDA, VDDD, VSS, IREF;
    wire [63:0] PD;

    napix_view view (
        .VDDA(VDDA), .VDDD(VDDD), .VSS(VSS), .IREF(IREF), .PD(PD),
        .CLK(CLK), .RST_N(RST_N), .PDN(PDN), .FAST(FAST), .EXP(EXP),
        .CODE(CODE), .VALID(VALID), .READY(READY)
    );

    // run the 20 MHz clock
    always #(PERIOD / 2) CLK = !CLK;

    int cycle = 0;
    always @(posedge CLK) cycle++;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 100)
                $display("view bench: FAIL at clock %0d: %s", cycle, what);
        end
    endtask

    // check every output for unknowns once reset is applied
    bit watching = 1'b0;
    always @(posedge CLK) begin
        #1;
        // Reduce the outputs to one bit because Icarus's $isunknown misreads a concatenation.
        if (watching)
            check((^{CODE, VALID, READY}) !== 1'bx, $sformatf("unknown output CODE %b VALID %b READY %b", CODE, VALID, READY));
    end

    int strobes = 0;
    always @(posedge VALID) strobes++;

    // time the comparator against the DEINT edge
    realtime deint_time = 0.0;
    realtime cmp_time = 0.0;
    always @(posedge view.DEINT) deint_time = $realtime;
    always @(posedge view.CMP) cmp_time = $realtime;

    function automatic bit centre16(input int pixel);
        return pixel / 8 >= 2 && pixel / 8 <= 5 && pixel % 8 >= 2 && pixel % 8 <= 5;
    endfunction

    function automatic bit centre4(input int pixel);
        return pixel == 27 || pixel == 28 || pixel == 35 || pixel == 36;
    endfunction

    // Gaussian spot of sigma 1 pixel between the four centre pixels: share of a row or column
    function automatic real gaussian_share(input int place);
        case (place < 4 ? place : 7 - place)
            0: return 0.0013182267897969835;
            1: return 0.021400233916549105;
            2: return 0.13590512198327787;
            default: return 0.3413447460685429;
        endcase
    endfunction

    function automatic real gaussian_level(input int pixel);
        real total = 0.0;
        for (int place = 0; place < 8; place++)
            total += gaussian_share(place);
        return 64.0 * gaussian_share(pixel / 8) * gaussian_share(pixel % 8) / total ** 2;
    endfunction

    typedef enum {DARK, UNIFORM, CENTRE16, CENTRE4, PIXEL27, GAUSSIAN} spot_t;

    // light a spot, photocurrent in nA
    task automatic light(input spot_t spot, input real level = 0.0);
        for (int pixel = 0; pixel < 64; pixel++) begin
            case (spot)
                UNIFORM:  view.set_photocurrent(pixel, level);
                CENTRE16: view.set_photocurrent(pixel, centre16(pixel) ? level : 0.0);
                CENTRE4:  view.set_photocurrent(pixel, centre4(pixel) ? level : 0.0);
                PIXEL27:  view.set_photocurrent(pixel, pixel == 27 ? level : 0.0);
                GAUSSIAN: view.set_photocurrent(pixel, gaussian_level(pixel));
                default:  view.set_photocurrent(pixel, 0.0);
            endcase
        end
    endtask

    // Light two pixels of the focused spot at 32 nA and move that light to the other two halfway through
    // the exposure. Each pixel then collects the charge of 16 nA over the whole exposure, and the spot's
    // total at the start of Isolate is 64 nA as before, so the frame must read the focused spot's code.
    realtime move_after = 0.0;

    task automatic move_halfway(input int exposure);
        for (int pixel = 0; pixel < 64; pixel++)
            view.set_photocurrent(pixel, pixel == 27 || pixel == 28 ? 32.0 : 0.0);
        move_after = exposure * PERIOD / 2;
    endtask

    // Move the light from a process of its own, because Icarus never runs a thread forked inside a task.
    always @(posedge view.exposing) begin
        if (move_after > 0.0) begin
            #(move_after);
            move_after = 0.0;
            view.set_photocurrent(27, 0.0);
            view.set_photocurrent(28, 0.0);
            view.set_photocurrent(35, 32.0);
            view.set_photocurrent(36, 32.0);
        end
    end

    // Set the inputs in the clocks after a strobe, so that the next frame takes them, and check its code.
    task automatic frame(input string name, input bit fast_mode, input int exposure, input int model_code,
                         input real model_crossing, input int transistor_code);
        real measured;
        FAST = fast_mode;
        EXP = 9'(exposure);
        @(posedge VALID);
        #1;
        measured = (cmp_time - deint_time) / PERIOD;
        $display("view bench: %s read %0d, crossing %0.4f clocks, I_SUM %0.2f nA", name, CODE,
                 view.frame_crossing, view.frame_sum * 1e9);
        check(CODE == model_code, $sformatf("%s read %0d, the model %0d", name, CODE, model_code));
        check(view.frame_crossing > model_crossing - CROSSING_TOLERANCE
              && view.frame_crossing < model_crossing + CROSSING_TOLERANCE,
              $sformatf("%s crossed after %0.4f clocks, the model after %0.4f", name, view.frame_crossing, model_crossing));
        if (view.frame_crossing > 0.0 && view.frame_crossing < CODE + 3.0)
            check(measured > view.frame_crossing - CROSSING_TOLERANCE && measured < view.frame_crossing + CROSSING_TOLERANCE,
                  $sformatf("%s raised CMP %0.4f clocks after DEINT, not %0.4f", name, measured, view.frame_crossing));
        if (transistor_code != NONE)
            check(CODE >= transistor_code - TRANSISTOR_TOLERANCE && CODE <= transistor_code + TRANSISTOR_TOLERANCE,
                  $sformatf("%s read %0d, the transistors %0d", name, CODE, transistor_code));
    endtask

    // Power down in the exposure of a frame, which must give no strobe, and check the first frame after wake-up.
    task automatic power_down_case();
        int strobes_before;
        FAST = 1'b0;
        EXP = 9'd59;
        wait (view.exposing);
        repeat (20) @(posedge CLK);
        #10 PDN = 1'b1;
        strobes_before = strobes;
        repeat (300) @(posedge CLK);
        check(strobes == strobes_before, $sformatf("%0d strobes in power-down", strobes - strobes_before));
        check(!READY && view.PDA, "READY high or PDA low in power-down");
        #10 PDN = 1'b0;
        $display("view bench: power-down in the exposure, released at clock %0d", cycle);
    endtask

    initial begin
        $display("view bench: 20 MHz clock, codes against the model exactly and the transistors within %0d",
                 TRANSISTOR_TOLERANCE);
        light(CENTRE4, 16.0);
        repeat (3) @(posedge CLK);
        watching = 1'b1;
        repeat (3) @(posedge CLK);
        #10 RST_N = 1'b1;

        // The model's codes and crossings are those that model/write_view.py printed for the model bench run
        // at tt of commit 9ae9a3b. The transistor codes are the focus, over-range and fast benches' at tt in
        // the CI run of commit 8528ad1, with all eight blocks extracted.

        // focus bench spots at EXP 59
        frame("focus_centre4", 1'b0, 59, 141, 141.1557, 141);
        light(UNIFORM, 1.0);
        frame("focus_uniform", 1'b0, 59, 11, 11.3544, 11);
        light(CENTRE16, 4.0);
        frame("focus_centre16", 1'b0, 59, 28, 28.1262, 28);
        move_halfway(59);
        frame("focus_centre4_moved_halfway", 1'b0, 59, 141, 141.1557, NONE);
        light(GAUSSIAN);
        frame("gaussian", 1'b0, 59, 35, 35.9765, NONE);
        light(DARK);
        frame("dark", 1'b0, 59, 1, 1.3907, NONE);

        // long exposures, past the former 0.7 V end of the transfer and at the photodiode floor
        light(PIXEL27, 5.0);
        frame("pixel27_5na_exp400", 1'b0, 400, 168, 168.9812, NONE);
        light(PIXEL27, 20.0);
        frame("pixel27_20na_exp400", 1'b0, 400, 255, 640.4492, NONE);

        // over-range bench
        light(UNIFORM, 20.0);
        frame("overrange_exp40", 1'b0, 40, 255, 1635.4598, 255);
        frame("overrange_exp400", 1'b0, 400, 255, 40958.2475, 255);

        // fast bench at EXP 100
        light(CENTRE4, FAST_LEVEL);
        frame("fast_centre4", 1'b1, 100, 139, 139.4978, 139);
        light(UNIFORM, FAST_LEVEL * 4 / 64);
        frame("fast_uniform", 1'b1, 100, 11, 11.2281, 11);
        light(UNIFORM, 20.0);
        frame("fast_overrange", 1'b1, 100, 255, 11071.0676, 255);
        light(CENTRE4, FAST_LEVEL);
        frame("fast_centre4_after_overrange", 1'b1, 100, 139, 139.4978, 139);
        frame("fast_centre4_exp400_clamped", 1'b1, 400, 139, 139.4978, NONE);

        // power-down and wake-up
        light(CENTRE4, 16.0);
        power_down_case();
        frame("focus_centre4_after_wake", 1'b0, 59, 141, 141.1557, 141);

        $display("view bench: %0d checks over %0d clocks, %0d failed", checks, cycle, failures);
        $display("view_failures = %0d", failures);
        $finish;
    end

    // stop a run that hangs without a figure
    initial begin
        wait (cycle == CLOCK_LIMIT);
        $fatal(1, "view bench: no result within %0d clocks", CLOCK_LIMIT);
    end

endmodule
