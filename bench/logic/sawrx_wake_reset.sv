// Icarus reset test of the wake-up sequencer, counting unknown outputs once reset has asserted.

`timescale 1ps / 1ps

module sawrx_wake_reset;

    localparam time PERIOD = 2500;
    localparam int  CYCLES = 4000;

    logic clk = 1'b0;
    logic rst_n;
    logic wake_req;
    logic pd, rdy;

    sawrx_wake dut (.clk(clk), .rst_n(rst_n), .wake_req(wake_req), .pd(pd), .rdy(rdy));

    always #(PERIOD / 2) clk = !clk;

    // STIMULUS
    // The request is unknown until the reset has asserted, and again during a
    // second reset, to show that reset alone defines every output.
    int seed = 7;
    logic checking = 1'b0;

    initial begin
        rst_n = 1'bx;
        wake_req = 1'bx;
        #1000  rst_n = 1'b0;
        checking = 1'b1;
        #10000 wake_req = 1'b0;
        #10000 rst_n = 1'b1;

        repeat (40) begin
            #(PERIOD * (1 + $urandom(seed) % 60) + 300) wake_req = !wake_req;
        end

        rst_n = 1'b0;
        wake_req = 1'bz;
        #20000 wake_req = 1'b1;
        #5000  rst_n = 1'b1;

        repeat (40) begin
            #(PERIOD * (1 + $urandom(seed) % 60) + 700) wake_req = !wake_req;
        end
    end

    // CHECK
    int unknown = 0;
    int samples = 0;

    always @(clk) begin
        #1;
        if (checking) begin
            samples++;
            if ((^{pd, rdy}) === 1'bx) begin
                unknown++;
                if (unknown <= 10)
                    $display("reset: pd = %b, rdy = %b at %0t ps", pd, rdy, $time);
            end
        end
    end

    initial begin
        #(CYCLES * PERIOD);
        $display("unknown_outputs = %0d", unknown);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
