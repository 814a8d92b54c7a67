// napix frame controller

`timescale 1ns / 1ps

module napix_fsm #(
    parameter int LATENCY = 3,
    // READY must rise within 10 us (200 clocks) of PDN falling at the pin. The synchroniser and the output
    // register take three of them, and one is left for a PDN edge inside the setup window of the first stage
    // or of the clock gate's latch.
    parameter int WAKE_CLOCKS = 196
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PDN,
    input  logic       FAST,
    input  logic [8:0] EXP,
    input  logic       CMP,
    output logic       RST,
    output logic       SH,
    output logic       AZ,
    output logic       INT,
    output logic       DEINT,
    output logic       PDA,
    output logic [7:0] CODE,
    output logic       VALID,
    output logic       READY
);

    localparam int FRAME_CLOCKS     = 1000;
    localparam int FAST_CLOCKS      = 500;
    localparam int RESET_CLOCKS     = 30;
    localparam int ISOLATE_CLOCKS   = 10;
    localparam int HOLD_CLOCKS      = 4;
    localparam int OPEN_CLOCKS      = 1;
    localparam int INTEGRATE_CLOCKS = 64;
    localparam int DEINTEGRATE_MAX  = 256 + LATENCY;
    localparam int EXPOSURE_MIN     = 11;
    localparam int EXPOSURE_MAX     = 400;
    localparam int FAST_EXPOSURE_MAX = 100;

    typedef enum logic [3:0] {
        WAKE,
        RESET,
        ISOLATE,
        EXPOSURE,
        HOLD,
        OPEN,
        INTEGRATE,
        DEINTEGRATE,
        IDLE
    } phase_t;

    phase_t     phase, phase_next;
    logic [8:0] phase_count, phase_count_next;
    logic [9:0] frame_count, frame_count_next;
    logic [8:0] exposure, exposure_next;
    logic       fast, fast_next;
    logic [7:0] code_next;
    logic       valid_next;
    logic       pdn_meta, pdn_sync;
    logic       cmp_meta, cmp_sync;
    logic [8:0] exposure_clamped;
    logic [8:0] exposure_max;
    logic [9:0] frame_last;
    logic [8:0] deintegrate_clocks;
    logic       clock_enable;
    logic       clock_enable_latched;
    logic       core_clock;

    // Stop the core clock once the outputs hold their power-down levels, and let a falling PDN open it again.
    // The latch opens while CLK is low, so a synchronous enable never cuts a clock pulse short.
    // PDN can cut the first pulse after release, when every register but pdn_meta already holds its next value.
    assign clock_enable = !(PDN && pdn_sync && PDA);

    always_latch begin
        if (!CLK)
            clock_enable_latched <= clock_enable;
    end

    assign core_clock = CLK && clock_enable_latched;

    // synchronise the asynchronous inputs
    always_ff @(posedge core_clock or negedge RST_N) begin
        if (!RST_N) begin
            pdn_meta <= 1'b0;
            pdn_sync <= 1'b0;
        end else begin
            pdn_meta <= PDN;
            pdn_sync <= pdn_meta;
        end
    end

    // Hold the comparator synchroniser in power-down so that nothing but the clock toggles.
    always_ff @(posedge core_clock or negedge RST_N) begin
        if (!RST_N) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else if (!pdn_sync) begin
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
        end
    end

    // clamp the requested exposure for the requested mode
    assign exposure_max = FAST ? 9'(FAST_EXPOSURE_MAX) : 9'(EXPOSURE_MAX);

    always_comb begin
        if (EXP < 9'(EXPOSURE_MIN))
            exposure_clamped = 9'(EXPOSURE_MIN);
        else if (EXP > exposure_max)
            exposure_clamped = exposure_max;
        else
            exposure_clamped = EXP;
    end

    assign frame_last = fast ? 10'(FAST_CLOCKS - 1) : 10'(FRAME_CLOCKS - 1);

    assign deintegrate_clocks = phase_count + 9'd1;

    // sequence the phases
    always_comb begin
        phase_next       = phase;
        phase_count_next = phase_count + 9'd1;
        frame_count_next = frame_count + 10'd1;
        exposure_next    = exposure;
        fast_next        = fast;
        code_next        = CODE;
        valid_next       = 1'b0;

        if (pdn_sync) begin
            phase_next       = WAKE;
            phase_count_next = '0;
            frame_count_next = '0;
        end else begin
            case (phase)
                WAKE: begin
                    // Count to WAKE_CLOCKS, not one less, because the first step falls on the clock that lowers PDA.
                    frame_count_next = '0;
                    if (phase_count == 9'(WAKE_CLOCKS)) begin
                        phase_next       = RESET;
                        phase_count_next = '0;
                        exposure_next    = exposure_clamped;
                        fast_next        = FAST;
                    end
                end
                RESET: begin
                    if (phase_count == 9'(RESET_CLOCKS - 1)) begin
                        phase_next       = ISOLATE;
                        phase_count_next = '0;
                    end
                end
                ISOLATE: begin
                    if (phase_count == 9'(ISOLATE_CLOCKS - 1)) begin
                        phase_next       = EXPOSURE;
                        phase_count_next = '0;
                    end
                end
                EXPOSURE: begin
                    if (phase_count == exposure - 9'(ISOLATE_CLOCKS + 1)) begin
                        phase_next       = HOLD;
                        phase_count_next = '0;
                    end
                end
                HOLD: begin
                    if (phase_count == 9'(HOLD_CLOCKS - 1)) begin
                        phase_next       = OPEN;
                        phase_count_next = '0;
                    end
                end
                OPEN: begin
                    if (phase_count == 9'(OPEN_CLOCKS - 1)) begin
                        phase_next       = INTEGRATE;
                        phase_count_next = '0;
                    end
                end
                INTEGRATE: begin
                    if (phase_count == 9'(INTEGRATE_CLOCKS - 1)) begin
                        phase_next       = DEINTEGRATE;
                        phase_count_next = '0;
                    end
                end
                DEINTEGRATE: begin
                    // A comparator that is already high on the first clock means a negative input.
                    if (cmp_sync || deintegrate_clocks == 9'(DEINTEGRATE_MAX)) begin
                        phase_next       = IDLE;
                        phase_count_next = '0;
                        valid_next       = 1'b1;
                        if (!cmp_sync)
                            code_next = 8'd255;
                        else if (phase_count == '0 || deintegrate_clocks <= 9'(LATENCY))
                            code_next = 8'd0;
                        else if (deintegrate_clocks - 9'(LATENCY) > 9'd255)
                            code_next = 8'd255;
                        else
                            code_next = 8'(deintegrate_clocks - 9'(LATENCY));
                    end
                end
                IDLE: begin
                    // End the frame on or past its last clock. A FAST edge inside the setup window of the
                    // sampling clock can give a fast frame up to 400 clocks of exposure, and that frame then
                    // ends on its first Idle clock.
                    phase_count_next = '0;
                    if (frame_count >= frame_last) begin
                        phase_next       = RESET;
                        frame_count_next = '0;
                        exposure_next    = exposure_clamped;
                        fast_next        = FAST;
                    end
                end
                default: begin
                    phase_next       = WAKE;
                    phase_count_next = '0;
                    frame_count_next = '0;
                end
            endcase
        end
    end

    // state registers
    always_ff @(posedge core_clock or negedge RST_N) begin
        if (!RST_N) begin
            phase       <= WAKE;
            phase_count <= '0;
            frame_count <= '0;
            exposure    <= 9'(EXPOSURE_MIN);
            fast        <= 1'b0;
            CODE        <= '0;
            VALID       <= 1'b0;
        end else begin
            phase       <= phase_next;
            phase_count <= phase_count_next;
            frame_count <= frame_count_next;
            exposure    <= exposure_next;
            fast        <= fast_next;
            CODE        <= code_next;
            VALID       <= valid_next;
        end
    end

    // Register every control from the next phase so that each output is a flip-flop.
    always_ff @(posedge core_clock or negedge RST_N) begin
        if (!RST_N) begin
            RST   <= 1'b1;
            SH    <= 1'b0;
            AZ    <= 1'b0;
            INT   <= 1'b0;
            DEINT <= 1'b0;
            PDA   <= 1'b0;
            READY <= 1'b0;
        end else begin
            PDA   <= pdn_sync;
            READY <= !pdn_sync && phase_next != WAKE;
            INT   <= phase_next == INTEGRATE;
            DEINT <= phase_next == DEINTEGRATE;
            case (phase_next)
                RESET, IDLE: begin
                    RST <= 1'b1;
                    SH  <= 1'b1;
                    AZ  <= 1'b1;
                end
                ISOLATE: begin
                    RST <= phase_count_next != 9'(ISOLATE_CLOCKS - 1);
                    SH  <= 1'b0;
                    AZ  <= 1'b1;
                end
                EXPOSURE: begin
                    RST <= 1'b0;
                    SH  <= 1'b1;
                    AZ  <= 1'b1;
                end
                HOLD: begin
                    RST <= 1'b0;
                    SH  <= 1'b0;
                    AZ  <= 1'b1;
                end
                OPEN, INTEGRATE, DEINTEGRATE: begin
                    RST <= 1'b0;
                    SH  <= 1'b0;
                    AZ  <= 1'b0;
                end
                default: begin
                    RST <= 1'b1;
                    SH  <= 1'b0;
                    AZ  <= 1'b0;
                end
            endcase
        end
    end

endmodule
