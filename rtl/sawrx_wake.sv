// Wake-up and mode sequencer that drives the sawrx power-down and mode pins and flags when OUT can be trusted.

`timescale 1ns / 1ps

module sawrx_wake #(
    // WAKE_CYCLES times the clock period must lie between 46.5 ns (twice the
    // 23.23 ns worst wake-up on transistors) and the 100 ns guaranteed by the
    // specification. The default of 32 gives 80 ns at 400 MHz.
    parameter int WAKE_CYCLES = 32,
    parameter int CLOCK_PERIOD_PS = 2500  // the SDC's clk_period
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous assert, synchronised release
    input  logic       wake_req,  // asynchronous level, high asks for the receiver on
    input  logic       diff_req,  // asynchronous level, high asks for the differential mode
    input  logic [1:0] hys_req,   // asynchronous levels, hysteresis code
    output logic       pd,        // to the receiver's PD, high while powered down
    output logic       rdy,       // OUT is valid, registered on clk
    output logic       diff,      // to the receiver's DIFF
    output logic [1:0] hys        // to the receiver's HYS1 and HYS0
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    // WAKE TIME BOUND
    if (WAKE_CYCLES * CLOCK_PERIOD_PS < 46500 || WAKE_CYCLES * CLOCK_PERIOD_PS > 100000)
        $error("WAKE_CYCLES times CLOCK_PERIOD_PS is outside 46.5 to 100 ns");

    // RESET RELEASE
    // The reset asserts at once and releases two clock edges later, so PD
    // is forced high without a clock and every register leaves reset together.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // REQUEST SYNCHRONISER
    logic [1:0] request_sync;
    logic       request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            request_sync <= 2'b00;
        else
            request_sync <= {request_sync[0], wake_req};

    assign request = request_sync[1];

    // MODE SYNCHRONISER
    // The three mode bits are synchronised one by one, so a code that changes
    // in two bits can pass through a third for one cycle. A requested mode is
    // taken only once it has held for a cycle after the synchroniser.
    logic [2:0] mode_meta, mode_sync, mode_held;
    logic       mode_steady;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_meta <= 3'b000;
            mode_sync <= 3'b000;
            mode_held <= 3'b000;
        end else begin
            mode_meta <= {diff_req, hys_req};
            mode_sync <= mode_meta;
            mode_held <= mode_sync;
        end

    assign mode_steady = mode_sync == mode_held;

    // POWER-DOWN, MODE AND WAKE COUNT
    // PD rises and RDY falls on the same edge, so RDY is never high while the
    // receiver is powered down. The mode pins change only on an edge at which
    // PD is already high and stays high, and PD falls one edge later at the
    // earliest, so the receiver takes the new mode as PD falls.
    logic [COUNT_BITS-1:0] count;
    logic                  mode_change;

    assign mode_change = mode_steady && mode_held != {diff, hys};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pd    <= 1'b1;
            rdy   <= 1'b0;
            count <= '0;
            diff  <= 1'b0;
            hys   <= 2'b00;
        end else if (!request || mode_change) begin
            pd    <= 1'b1;
            rdy   <= 1'b0;
            count <= '0;
            if (pd && mode_change)
                {diff, hys} <= mode_held;
        end else begin
            pd <= 1'b0;
            if (!pd && !rdy) begin
                if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                    rdy <= 1'b1;
                else
                    count <= count + 1'b1;
            end
        end

endmodule
