// napix frame controller testbench

`timescale 1ns / 1ps

module fsm_bench;

    localparam realtime PERIOD = 50.0;
    localparam int FRAME_CLOCKS = 1000;
    localparam int FAST_CLOCKS = 500;
    localparam int WAKE_CLOCKS = 196;
    localparam int WAKE_LIMIT = 200;
    localparam int RESET_CLOCKS = 30;
    localparam int ISOLATE_CLOCKS = 10;
    localparam int HOLD_CLOCKS = 4;
    localparam int INTEGRATE_CLOCKS = 64;
    localparam int DEINTEGRATE_MAX = 259;
    localparam int SAFE_CLOCKS = 3;
    localparam int CLOCK_LIMIT = 200000;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       PDN = 1'b0;
    logic       FAST = 1'b0;
    logic [8:0] EXP = 9'd100;
    logic       CMP;
    logic       RST, SH, AZ, INT, DEINT, PDA, VALID, READY;
    logic [7:0] CODE;

    napix_fsm dut (
        .CLK(CLK), .RST_N(RST_N), .PDN(PDN), .FAST(FAST), .EXP(EXP), .CMP(CMP),
        .RST(RST), .SH(SH), .AZ(AZ), .INT(INT), .DEINT(DEINT), .PDA(PDA),
        .CODE(CODE), .VALID(VALID), .READY(READY)
    );

    napix_converter_model converter (.AZ(AZ), .INT(INT), .DEINT(DEINT), .CMP(CMP));

    // run the 20 MHz clock
    always #(PERIOD / 2) CLK = !CLK;

    // count rising edges
    int cycle = 0;
    always @(posedge CLK) cycle = cycle + 1;

    // count checks and failures
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 100)
                $display("fsm bench: FAIL at clock %0d: %s", cycle, what);
        end
    endtask

    // Edges are recorded as the number of the rising clock edge that made them.
    int         frame_start_at = -1;
    int         isolate_at = -1;
    int         last_isolate_at = -1;
    int         rst_fall_at = -1;
    int         exposure_at = -1;
    int         hold_at = -1;
    int         open_at = -1;
    int         int_rise_at = -1;
    int         int_fall_at = -1;
    int         deint_rise_at = -1;
    int         deint_fall_at = -1;
    int         valid_at = -1;
    int         valid_count = 0;
    int         ready_at = -1;
    int         release_at = -1;
    realtime    ready_time = 0.0;
    realtime    pdn_fall_time = -1.0;
    realtime    reset_release_time = -1.0;
    int         pdn_fall_cycle = -1;
    int         reset_release_cycle = -1;
    int         pda_rise_at = -1;
    int         pda_fall_at = -1;
    logic [7:0] valid_code;

    // The mode of a frame is FAST at the clock edge that starts its Reset phase.
    logic       fast_now;
    logic       fast_history[64];
    logic       frame_fast = 1'b0;
    logic       last_frame_fast = 1'b0;
    int         fast_periods = 0;
    int         normal_periods = 0;

    logic       was_rst_n = 1'b0;
    logic       was_rst = 1'b1;
    logic       was_sh = 1'b0;
    logic       was_az = 1'b0;
    logic       was_int = 1'b0;
    logic       was_deint = 1'b0;
    logic       was_pda = 1'b0;
    logic       was_ready = 1'b0;
    logic       was_valid = 1'b0;
    logic [7:0] was_code = 8'd0;

    // sample the outputs just after each rising edge
    always @(posedge CLK) begin
        fast_now = FAST;
        #1;
        fast_history[cycle % 64] = fast_now;

        // Reduce the outputs to one bit because Icarus's $isunknown misreads a concatenation.
        if ((^{RST, SH, AZ, INT, DEINT, PDA, READY, VALID, CODE}) === 1'bx)
            check(0, $sformatf("an output is unknown: %b", {RST, SH, AZ, INT, DEINT, PDA, READY, VALID, CODE}));

        if (RST_N && !was_rst_n)
            release_at = cycle;
        if (PDA && !was_pda)
            pda_rise_at = cycle;
        if (!PDA && was_pda)
            pda_fall_at = cycle;

        // record the frame's edges
        if (SH && !was_sh && RST && was_rst)
            frame_start_at = cycle;
        if (SH && !was_sh && !RST)
            exposure_at = cycle;
        if (!RST && was_rst)
            rst_fall_at = cycle;
        if (!SH && was_sh && !RST)
            hold_at = cycle;
        if (!AZ && was_az && !PDA && RST_N)
            open_at = cycle;
        if (INT && !was_int)
            int_rise_at = cycle;
        if (!INT && was_int)
            int_fall_at = cycle;
        if (DEINT && !was_deint)
            deint_rise_at = cycle;
        if (!DEINT && was_deint)
            deint_fall_at = cycle;

        // Check the frame period at each Isolate edge, or the Reset phase after a wake-up.
        if (!SH && was_sh && RST && was_rst && !PDA && RST_N) begin
            last_isolate_at = isolate_at;
            isolate_at = cycle;
            last_frame_fast = frame_fast;
            frame_fast = fast_history[(cycle - RESET_CLOCKS) % 64];
            if (frame_start_at > last_isolate_at) begin
                check(isolate_at - frame_start_at == RESET_CLOCKS,
                      $sformatf("Reset phase lasted %0d clocks", isolate_at - frame_start_at));
            end else begin
                check(isolate_at - last_isolate_at == (last_frame_fast ? FAST_CLOCKS : FRAME_CLOCKS),
                      $sformatf("%s frame lasted %0d clocks", last_frame_fast ? "fast" : "normal",
                                isolate_at - last_isolate_at));
                if (last_frame_fast)
                    fast_periods++;
                else
                    normal_periods++;
            end
        end

        // check the strobe and the code register
        if (VALID && !was_valid) begin
            valid_at = cycle;
            valid_code = CODE;
            valid_count++;
            check(valid_at == deint_fall_at, "VALID did not come with the end of DEINT");
        end
        if (VALID && was_valid)
            check(0, "VALID lasted more than one clock");
        if (CODE !== was_code && !(VALID && !was_valid) && RST_N && was_rst_n)
            check(0, "CODE changed without VALID");

        // check READY against the PDN or RST_N edge at the pin
        if (READY && !was_ready) begin
            ready_at = cycle;
            check(SH && !was_sh && RST, "the first frame did not start with READY");
            if (pdn_fall_time > reset_release_time) begin
                check(ready_at - pdn_fall_cycle == WAKE_CLOCKS + 3,
                      $sformatf("READY came on clock %0d after PDN fell", ready_at - pdn_fall_cycle));
                check(ready_time - pdn_fall_time <= WAKE_LIMIT * PERIOD,
                      $sformatf("READY came %0.1f ns after PDN fell", ready_time - pdn_fall_time));
            end else begin
                check(ready_at - reset_release_cycle == WAKE_CLOCKS + 1,
                      $sformatf("READY came on clock %0d after RST_N rose", ready_at - reset_release_cycle));
                check(ready_time - reset_release_time <= WAKE_LIMIT * PERIOD,
                      $sformatf("READY came %0.1f ns after RST_N rose", ready_time - reset_release_time));
            end
        end

        // hold the safe levels in power-down
        if (PDA)
            check(RST && !SH && !AZ && !INT && !DEINT && !READY && !VALID,
                  "an output left its power-down level");

        // keep the pixels frozen and the integrator free during a conversion
        if (INT || DEINT)
            check(!RST && !SH && !AZ && !(INT && DEINT), "a control changed during conversion");

        was_rst_n = RST_N;
        was_rst = RST;
        was_sh = SH;
        was_az = AZ;
        was_int = INT;
        was_deint = DEINT;
        was_pda = PDA;
        was_ready = READY;
        was_valid = VALID;
        was_code = CODE;
    end

    // time the pins' wake-up edges and READY
    always @(negedge PDN) begin
        pdn_fall_time = $realtime;
        pdn_fall_cycle = cycle;
    end

    always @(posedge RST_N) begin
        reset_release_time = $realtime;
        reset_release_cycle = cycle;
    end

    always @(posedge READY)
        ready_time = $realtime;

    // keep the core clock stopped in power-down
    always @(posedge dut.core_clock)
        if (PDN && was_pda)
            check(0, "the core clock ran in power-down");

    // wait until a given rising edge has passed
    task automatic wait_until(input int edge_number);
        while (cycle < edge_number)
            @(cycle);
    endtask

    // set the converter's input for the next frame
    task automatic set_input(input real code, input int exposure);
        converter.sum_current = code / 64.0;
        EXP = 9'(exposure);
    endtask

    function automatic int clamped(input int exposure, input bit fast);
        int longest;

        longest = fast ? 100 : 400;
        return exposure < 11 ? 11 : exposure > longest ? longest : exposure;
    endfunction

    // wait for the next VALID and check the frame behind it
    task automatic expect_frame(input int code, input int exposure, input string name, input bit fast = 1'b0);
        int count;
        int limit;

        count = valid_count;
        limit = cycle + 2 * FRAME_CLOCKS + WAKE_LIMIT;
        while (valid_count == count && cycle < limit)
            @(posedge CLK);
        #5;

        if (valid_count == count) begin
            check(0, {name, ": no VALID"});
        end else begin
            check(valid_code == 8'(code), $sformatf("%s: read %0d for %0d", name, valid_code, code));
            check(frame_fast == fast, $sformatf("%s: ran a %s frame", name, frame_fast ? "fast" : "normal"));
            check(hold_at - isolate_at == clamped(exposure, fast),
                  $sformatf("%s: exposure of %0d clocks for EXP %0d", name, hold_at - isolate_at, exposure));
            check(exposure_at - isolate_at == ISOLATE_CLOCKS,
                  $sformatf("%s: Isolate lasted %0d clocks", name, exposure_at - isolate_at));
            check(exposure_at - rst_fall_at == 1,
                  $sformatf("%s: RST fell %0d clocks before SH rose", name, exposure_at - rst_fall_at));
            check(open_at - hold_at == HOLD_CLOCKS,
                  $sformatf("%s: Hold lasted %0d clocks", name, open_at - hold_at));
            check(int_rise_at - open_at == 1,
                  $sformatf("%s: AZ fell %0d clocks before INT rose", name, int_rise_at - open_at));
            check(int_fall_at - int_rise_at == INTEGRATE_CLOCKS,
                  $sformatf("%s: INT lasted %0d clocks", name, int_fall_at - int_rise_at));
            check(deint_rise_at == int_fall_at, {name, ": DEINT did not follow INT"});
            check(deint_fall_at > deint_rise_at && deint_fall_at - deint_rise_at <= DEINTEGRATE_MAX,
                  $sformatf("%s: DEINT lasted %0d clocks", name, deint_fall_at - deint_rise_at));
            $display("fsm bench: %s read %0d, exposure %0d clocks, DEINT %0d clocks, %0d-clock frame",
                     name, valid_code, hold_at - isolate_at, deint_fall_at - deint_rise_at,
                     frame_fast ? FAST_CLOCKS : FRAME_CLOCKS);
        end
    endtask

    // run one frame of code 100 at EXP 100, so that the next frame's edges are known
    task automatic settle(input string name, input bit fast);
        set_input(100, 100);
        expect_frame(100, 100, name, fast);
    endtask

    // Each aim is a rising edge at which the FSM has just entered the phase, counted from the next Reset phase.
    function automatic int aim(input string phase);
        int next_reset;

        next_reset = isolate_at - RESET_CLOCKS + (frame_fast ? FAST_CLOCKS : FRAME_CLOCKS);
        if (phase == "RESET")
            return next_reset + 10;
        if (phase == "ISOLATE")
            return next_reset + 35;
        if (phase == "EXPOSURE")
            return next_reset + 80;
        if (phase == "HOLD")
            return next_reset + 132;
        if (phase == "OPEN")
            return next_reset + 134;
        if (phase == "INTEGRATE")
            return next_reset + 160;
        if (phase == "DEINTEGRATE")
            return next_reset + 250;
        return next_reset + (frame_fast ? 400 : 500);
    endfunction

    // Raise PDN two clocks ahead, so that its synchroniser hands it over in the aimed phase.
    task automatic enter_power_down(input string phase, input int edge_number);
        int count;

        wait_until(edge_number - 2);
        #10 PDN = 1'b1;
        wait_until(edge_number);
        #1 check(dut.phase.name() == phase,
                 $sformatf("power-down aimed at %s met %s", phase, dut.phase.name()));
        count = valid_count;

        wait_until(edge_number + 1);
        #2 check(PDA && RST && !SH && !AZ && !INT && !DEINT && !READY && !VALID,
                 $sformatf("power-down in %s: outputs not safe %0d clocks after PDN", phase, SAFE_CLOCKS));

        wait_until(edge_number + 100);
        check(valid_count == count, $sformatf("power-down in %s: VALID came during power-down", phase));
    endtask

    // Release PDN at a given time after the clock edge, with CLK high or low.
    task automatic leave_power_down(input string phase, input realtime delay);
        int released;

        #(delay) PDN = 1'b0;
        released = cycle;
        wait_until(released + SAFE_CLOCKS);
        #2 check(!PDA && pda_fall_at == released + SAFE_CLOCKS,
                 $sformatf("power-down in %s: PDA fell at clock %0d after release", phase, pda_fall_at - released));
    endtask

    // Assert RST_N within the aimed phase, away from the clock edge.
    task automatic enter_reset(input string phase, input int edge_number);
        wait_until(edge_number);
        #1 check(dut.phase.name() == phase, $sformatf("reset aimed at %s met %s", phase, dut.phase.name()));
        #9 RST_N = 1'b0;
        #1 check(RST && !SH && !AZ && !INT && !DEINT && !PDA && !READY && !VALID && CODE == 8'd0,
                 $sformatf("reset in %s: outputs not at their reset levels", phase));

        wait_until(edge_number + 5);
        check(RST && !SH && !AZ && !INT && !DEINT && !PDA && !READY && !VALID && CODE == 8'd0,
              $sformatf("reset in %s: outputs left their reset levels", phase));
    endtask

    task automatic leave_reset(input realtime delay = 10.0);
        #(delay) RST_N = 1'b1;
        @(cycle);
        #2;
    endtask

    int codes[6] = '{0, 1, 128, 253, 254, 255};
    int exposures[6] = '{0, 5, 11, 400, 401, 511};
    int fast_exposures[7] = '{0, 5, 11, 100, 101, 400, 511};
    realtime releases[6] = '{1.0, 10.0, 24.0, 26.0, 30.0, 49.0};
    string phases[9] = '{"RESET", "ISOLATE", "EXPOSURE", "HOLD", "OPEN", "INTEGRATE", "DEINTEGRATE",
                         "IDLE", "WAKE"};

    // Power down in every phase, and wake up into a frame of the same mode.
    task automatic power_down_cases(input bit fast);
        string mode;

        mode = fast ? "fast " : "";
        foreach (phases[i]) begin
            settle($sformatf("%sframe before power-down in %s", mode, phases[i]), fast);
            if (phases[i] == "WAKE") begin
                enter_power_down("IDLE", aim("IDLE"));
                leave_power_down("IDLE", 10.0);
                enter_power_down("WAKE", pda_fall_at + 100);
            end else begin
                enter_power_down(phases[i], aim(phases[i]));
            end
            leave_power_down(phases[i], releases[i % 6]);
            expect_frame(100, 100, $sformatf("first %sframe after power-down in %s", mode, phases[i]), fast);
        end
    endtask

    // Reset in every phase, and run a frame of the same mode after release.
    task automatic reset_cases(input bit fast);
        string mode;

        mode = fast ? "fast " : "";
        foreach (phases[i]) begin
            settle($sformatf("%sframe before reset in %s", mode, phases[i]), fast);
            if (phases[i] == "WAKE") begin
                enter_reset("IDLE", aim("IDLE"));
                leave_reset();
                enter_reset("WAKE", release_at + 100);
            end else begin
                enter_reset(phases[i], aim(phases[i]));
            end
            leave_reset(releases[(i + 3) % 6]);
            expect_frame(100, 100, $sformatf("first %sframe after reset in %s", mode, phases[i]), fast);
        end
    endtask

    initial begin
        $display("fsm bench: 20 MHz clock, comparator delay %0.1f ns", converter.COMPARATOR_DELAY);

        // release reset
        set_input(100, 100);
        wait_until(3);
        leave_reset();
        expect_frame(100, 100, "first frame after reset");

        // read the listed codes
        foreach (codes[i]) begin
            set_input(codes[i], 100);
            expect_frame(codes[i], 100, $sformatf("code %0d", codes[i]));
        end

        // read a negative input, a lost crossing and an over-range input
        set_input(-4, 100);
        expect_frame(0, 100, "comparator high from the start");
        set_input(100, 100);
        converter.deint_current = 0.0;
        expect_frame(255, 100, "no crossing");
        converter.deint_current = 1.0;
        set_input(300, 100);
        expect_frame(255, 100, "over-range input");

        // clamp the exposure
        foreach (exposures[i]) begin
            set_input(200, exposures[i]);
            expect_frame(200, exposures[i], $sformatf("EXP %0d", exposures[i]));
        end

        // keep EXP from moving a running frame
        set_input(60, 100);
        wait_until(isolate_at - RESET_CLOCKS + FRAME_CLOCKS + 60);
        EXP = 9'd300;
        expect_frame(60, 100, "EXP changed during exposure");
        expect_frame(60, 300, "frame after the EXP change");

        // power down and reset in every phase of a normal frame
        power_down_cases(1'b0);
        reset_cases(1'b0);

        // switch to fast frames between two frames
        FAST = 1'b1;
        set_input(100, 100);
        expect_frame(100, 100, "first fast frame", 1'b1);

        // read codes in fast frames, the longest conversion included
        foreach (codes[i]) begin
            set_input(codes[i], 100);
            expect_frame(codes[i], 100, $sformatf("fast code %0d", codes[i]), 1'b1);
        end
        set_input(100, 100);
        converter.deint_current = 0.0;
        expect_frame(255, 100, "fast frame with no crossing", 1'b1);
        converter.deint_current = 1.0;

        // clamp the exposure of fast frames
        foreach (fast_exposures[i]) begin
            set_input(200, fast_exposures[i]);
            expect_frame(200, fast_exposures[i], $sformatf("fast EXP %0d", fast_exposures[i]), 1'b1);
        end

        // keep FAST from moving a running frame, lowered and then raised during an exposure
        set_input(60, 400);
        wait_until(isolate_at - RESET_CLOCKS + FAST_CLOCKS + 60);
        FAST = 1'b0;
        expect_frame(60, 400, "FAST lowered during a fast exposure", 1'b1);
        expect_frame(60, 400, "normal frame after FAST fell", 1'b0);
        wait_until(isolate_at - RESET_CLOCKS + FRAME_CLOCKS + 60);
        FAST = 1'b1;
        expect_frame(60, 400, "FAST raised during a normal exposure", 1'b0);
        expect_frame(60, 400, "fast frame after FAST rose", 1'b1);

        // change FAST one clock before the next Reset phase, both ways
        wait_until(isolate_at - RESET_CLOCKS + FAST_CLOCKS - 1);
        #10 FAST = 1'b0;
        expect_frame(60, 400, "FAST lowered one clock before a frame", 1'b0);
        wait_until(isolate_at - RESET_CLOCKS + FRAME_CLOCKS - 1);
        #10 FAST = 1'b1;
        expect_frame(60, 400, "FAST raised one clock before a frame", 1'b1);

        // power down and reset in every phase of a fast frame
        power_down_cases(1'b1);
        reset_cases(1'b1);

        check(fast_periods >= 20 && normal_periods >= 20,
              $sformatf("only %0d fast and %0d normal frame periods checked", fast_periods, normal_periods));

        $display("fsm bench: %0d checks over %0d clocks, %0d failed", checks, cycle, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that never ends
    initial begin
        wait (cycle == CLOCK_LIMIT);
        $fatal(1, "fsm bench: no result within %0d clocks", CLOCK_LIMIT);
    end

endmodule
