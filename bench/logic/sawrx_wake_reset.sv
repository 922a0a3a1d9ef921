// Icarus reset test of the wake-up sequencer, counting unknown outputs and late resets.

`timescale 1ps / 1ps

module sawrx_wake_reset;

    localparam time PERIOD = 2500;
    localparam int  CYCLES = 6000;
    localparam int  RESETS = 20;  // resets from operation, half of them with the clock stopped

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic       rst_n;
    logic       wake_req;
    logic       diff_req;
    logic [1:0] hys_req;
    logic       pd, rdy, diff;
    logic [1:0] hys;

    sawrx_wake dut (.clk(clk), .rst_n(rst_n), .wake_req(wake_req), .diff_req(diff_req), .hys_req(hys_req),
                    .pd(pd), .rdy(rdy), .diff(diff), .hys(hys));

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    // STIMULUS
    // The requests are unknown until the reset has asserted, and again during
    // a second reset, to show that reset alone defines every output. Between
    // resets the mode requests change at random, awake and powered down.
    int seed = 7;
    logic checking = 1'b0;

    initial begin
        rst_n = 1'bx;
        {wake_req, diff_req, hys_req} = 4'bxxxx;
        #1000  rst_n = 1'b0;
        checking = 1'b1;
        #10000 {wake_req, diff_req, hys_req} = 4'b0000;
        #10000 rst_n = 1'b1;

        repeat (40) begin
            #(PERIOD * (1 + $urandom(seed) % 60) + 300);
            if ($urandom(seed) % 3)
                wake_req = !wake_req;
            else
                {diff_req, hys_req} = 3'($urandom(seed));
        end

        rst_n = 1'b0;
        {wake_req, diff_req, hys_req} = 4'bzzzz;
        #20000 {wake_req, diff_req, hys_req} = 4'b1111;
        #5000  rst_n = 1'b1;

        repeat (40) begin
            #(PERIOD * (1 + $urandom(seed) % 60) + 700);
            if ($urandom(seed) % 3)
                wake_req = !wake_req;
            else
                {diff_req, hys_req} = 3'($urandom(seed));
        end

        // RESETS FROM OPERATION
        // Each reset falls at a random phase once RDY is high, in a mode other
        // than the default. Every other one stops the clock first, so only the
        // asynchronous clear can raise PD and restore the default mode.
        for (int reset = 0; reset < RESETS; reset++) begin
            wake_req = 1'b1;
            {diff_req, hys_req} = 3'(reset % 7 + 1);
            #(PERIOD * 2 + 400) rst_n = 1'b1;
            #(PERIOD * (50 + $urandom(seed) % 10) + $urandom(seed) % PERIOD);
            if (reset % 2) begin
                clock_on = 1'b0;
                #(PERIOD * 2 + $urandom(seed) % PERIOD);
            end
            rst_n = 1'b0;
            #(PERIOD * 4);
            clock_on = 1'b1;
        end
        rst_n = 1'b1;
    end

    // CHECKS
    int unknown = 0;
    int samples = 0;
    int late = 0;
    int resets = 0;

    always @(clk) begin
        #1;
        if (checking) begin
            samples++;
            if ((^{pd, rdy, diff, hys}) === 1'bx) begin
                unknown++;
                if (unknown <= 10)
                    $display("reset: pd = %b, rdy = %b, diff = %b, hys = %b at %0t ps", pd, rdy, diff, hys, $time);
            end
        end
    end

    // PD must rise and RDY and the mode pins fall with no clock edge after
    // rst_n falls.
    always @(negedge rst_n) begin
        #1;
        resets++;
        if ((^{pd, rdy, diff, hys}) === 1'bx) begin
            unknown++;
            if (unknown <= 10)
                $display("reset: pd = %b, rdy = %b, diff = %b, hys = %b 1 ps after rst_n fell at %0t ps", pd, rdy,
                         diff, hys, $time);
        end else if ({pd, rdy, diff, hys} !== 5'b10000) begin
            late++;
            if (late <= 10)
                $display("reset: pd = %b, rdy = %b, diff = %b, hys = %b 1 ps after rst_n fell at %0t ps", pd, rdy,
                         diff, hys, $time);
        end
    end

    initial begin
        #(CYCLES * PERIOD);
        $display("unknown_outputs = %0d", unknown);
        $display("samples = %0d", samples);
        $display("reset_failures = %0d", late);
        $display("resets = %0d", resets);
        $finish;
    end

endmodule
