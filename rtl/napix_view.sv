// napix behavioural view

`timescale 1ns / 1ps

module napix_view (
    inout  wire        VDDA,
    inout  wire        VDDD,
    inout  wire        VSS,
    input  wire        IREF,
    inout  wire [63:0] PD,
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        PDN,
    input  wire        FAST,
    input  wire [8:0]  EXP,
    output wire [7:0]  CODE,
    output wire        VALID,
    output wire        READY
);

    `include "napix_view.svh"

    localparam int PIXELS = 64;
    localparam int WINDOW_CLOCKS = 64;
    // The FSM stops de-integrating after 259 clocks, so a later crossing cannot reach it.
    localparam real LAST_CROSSING = 260.0;

    logic RST, SH, AZ, INT, DEINT, PDA;
    logic CMP = 1'b0;

    napix_fsm fsm (
        .CLK(CLK), .RST_N(RST_N), .PDN(PDN), .FAST(FAST), .EXP(EXP), .CMP(CMP),
        .RST(RST), .SH(SH), .AZ(AZ), .INT(INT), .DEINT(DEINT), .PDA(PDA),
        .CODE(CODE), .VALID(VALID), .READY(READY)
    );

    // Leave the real arrays at their default of 0, so that a testbench may set photocurrents at time 0.
    // The spot's photocurrent is the sum at the start of Isolate, which sets the reset droop.
    real     photocurrent [0:PIXELS-1];
    real     charge [0:PIXELS-1];
    realtime charge_since [0:PIXELS-1];
    real     spot_photocurrent = 0.0;
    bit      exposing = 1'b0;

    // figures of the last frame, for a testbench to read
    real     frame_signal [0:PIXELS-1];
    real     frame_drop [0:PIXELS-1];
    real     frame_sum = 0.0;
    real     frame_crossing = 0.0;
    realtime clock_period = 50.0;
    realtime window_start = 0.0;
    int      conversion = 0;

    task automatic set_photocurrent(input int pixel, input real nanoamps);
        if (pixel < 0 || pixel >= PIXELS || nanoamps < 0.0) begin
            $error("napix_view: no photocurrent of %g nA on pixel %0d", nanoamps, pixel);
        end else begin
            gather(pixel);
            photocurrent[pixel] = nanoamps * 1e-9;
        end
    endtask

    task automatic set_dark();
        for (int pixel = 0; pixel < PIXELS; pixel++)
            set_photocurrent(pixel, 0.0);
    endtask

    // Add the charge since the last change of a pixel's photocurrent; time is in ns.
    task automatic gather(input int pixel);
        if (exposing)
            charge[pixel] += photocurrent[pixel] * ($realtime - charge_since[pixel]) * 1e-9;
        charge_since[pixel] = $realtime;
    endtask

    // sense node: q = C0 s + C1 s^2 / 2, held at the photodiode floor
    function automatic real signal_of(input real pixel_charge);
        real value;
        if (SENSE_SLOPE > -1e-18 && SENSE_SLOPE < 1e-18)
            value = pixel_charge / SENSE_CAPACITANCE;
        else
            value = ($sqrt(SENSE_CAPACITANCE ** 2 + 2.0 * SENSE_SLOPE * pixel_charge) - SENSE_CAPACITANCE) / SENSE_SLOPE;
        return value < FLOOR ? value : FLOOR;
    endfunction

    function automatic int tile_of(input int pixel);
        return (pixel / 32) * 2 + (pixel % 8) / 4;
    endfunction

    // neighbours side by side or one above the other in the same tile
    function automatic real neighbour_sum(input int pixel);
        real total = 0.0;
        int  row = pixel / 8;
        int  column = pixel % 8;
        if (row > 0 && tile_of(pixel - 8) == tile_of(pixel)) total += frame_signal[pixel - 8];
        if (row < 7 && tile_of(pixel + 8) == tile_of(pixel)) total += frame_signal[pixel + 8];
        if (column > 0 && tile_of(pixel - 1) == tile_of(pixel)) total += frame_signal[pixel - 1];
        if (column < 7 && tile_of(pixel + 1) == tile_of(pixel)) total += frame_signal[pixel + 1];
        return total;
    endfunction

    // Evaluate the monotone cubic (PCHIP) of the DC sweep, held at its ends.
    function automatic real pixel_current(input real drop);
        int  low = 0;
        int  high = TRANSFER_POINTS - 1;
        real step, place;
        if (drop <= TRANSFER_DROP[0]) return TRANSFER_CURRENT[0];
        if (drop >= TRANSFER_DROP[high]) return TRANSFER_CURRENT[high];
        while (high - low > 1) begin
            int middle = (low + high) / 2;
            if (TRANSFER_DROP[middle] <= drop) low = middle;
            else high = middle;
        end
        step = TRANSFER_DROP[high] - TRANSFER_DROP[low];
        place = (drop - TRANSFER_DROP[low]) / step;
        return (2 * place ** 3 - 3 * place ** 2 + 1) * TRANSFER_CURRENT[low]
             + (place ** 3 - 2 * place ** 2 + place) * step * TRANSFER_SLOPE[low]
             + (-2 * place ** 3 + 3 * place ** 2) * TRANSFER_CURRENT[high]
             + (place ** 3 - place ** 2) * step * TRANSFER_SLOPE[high];
    endfunction

    // converter delay in ns, linear in the table and held at its ends
    function automatic real delay_at(input real line);
        if (line <= DELAY_LINE[0]) return DELAY_NS[0];
        for (int point = 1; point < DELAY_POINTS; point++)
            if (line <= DELAY_LINE[point])
                return DELAY_NS[point - 1] + (DELAY_NS[point] - DELAY_NS[point - 1])
                       * (line - DELAY_LINE[point - 1]) / (DELAY_LINE[point] - DELAY_LINE[point - 1]);
        return DELAY_NS[DELAY_POINTS - 1];
    endfunction

    // Freeze the drops and sum the line current at the end of the exposure.
    task automatic freeze();
        real drop;
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            gather(pixel);
            frame_signal[pixel] = signal_of(charge[pixel]);
        end
        exposing = 1'b0;
        frame_sum = RESET_CURRENT;
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            drop = frame_signal[pixel] + NEIGHBOUR_COUPLING * neighbour_sum(pixel)
                   + RESET_DROOP * spot_photocurrent - PEDESTAL[pixel];
            frame_drop[pixel] = drop < FLOOR ? drop : FLOOR;
            frame_sum += pixel_current(frame_drop[pixel]);
        end
    endtask

    // The exposure runs from the SH edge that starts Isolate, with RST still high, to the one that starts Hold.
    always @(negedge SH) begin
        if (RST && !PDA) begin
            spot_photocurrent = 0.0;
            for (int pixel = 0; pixel < PIXELS; pixel++) begin
                charge[pixel] = 0.0;
                charge_since[pixel] = $realtime;
                spot_photocurrent += photocurrent[pixel];
            end
            exposing = 1'b1;
        end else if (exposing) begin
            freeze();
        end
    end

    always @(posedge PDA) exposing = 1'b0;

    // measure the clock on the 64-clock window
    always @(posedge INT) window_start = $realtime;
    always @(negedge INT) clock_period = ($realtime - window_start) / WINDOW_CLOCKS;

    // Raise CMP where the model's crossing falls after the DEINT edge.
    always @(posedge DEINT) begin
        CMP = 1'b0;
        conversion++;
        frame_crossing = WINDOW_CLOCKS * frame_sum / I_DEINT + OFFSET_LSB + delay_at(frame_sum) / clock_period;
        if (frame_crossing <= 0.0)
            CMP = 1'b1;
        else if (frame_crossing < LAST_CROSSING)
            fork
                raise_comparator(conversion, frame_crossing * clock_period);
            join_none
    end

    task automatic raise_comparator(input int number, input realtime wait_time);
        #(wait_time);
        if (number == conversion && DEINT)
            CMP = 1'b1;
    endtask

    // reset the comparator with auto-zero and power-down
    always @(posedge AZ or posedge PDA or negedge RST_N) CMP = 1'b0;

endmodule
