// Self-checking testbench of the wake-up sequencer around the receiver model, run by ngspice through d_cosim.

`timescale 1ps / 1ps

module sawrx_wake_bench (
    input  wire [0:0] sense,  // OUT of the receiver model, x between 10 % and 90 % of VDD
    output wire [2:0] drive   // PD, IN data and RDY
);

    localparam int  WAKE_CYCLES = 32;
    localparam time PERIOD = 2500;
    localparam time WAKE_MIN = 46500;    // twice the worst wake-up on transistors
    localparam time WAKE_MAX = 100000;   // the specification's wake-up time
    localparam int  SYNC_CYCLES = 3;     // request synchroniser and the PD register
    localparam int  RELEASE_CYCLES = 5;  // reset synchroniser ahead of that
    localparam int  SETTLED_BITS = 8;    // longer than the longest PRBS-7 run
    localparam time CHECK_DELAY = 10;    // after the clock edge, ahead of any IN edge at OUT
    localparam int  WAKES = 3;           // full wake-ups in the sequence below
    localparam int  LATENCIES = 4;       // request edges that move PD in the sequence below
    localparam time END = 900000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wake_req = 1'b0;
    logic pd, rdy;
    logic out;

    // The default WAKE_CYCLES is the one under test.
    sawrx_wake dut (
        .clk(clk), .rst_n(rst_n), .wake_req(wake_req), .pd(pd), .rdy(rdy)
    );

    always #(PERIOD / 2) clk = !clk;

    // DATA
    // PRBS-7 (x^7 + x^6 + 1), one bit a clock cycle. sent[0] is the bit put on
    // IN at the last clock edge, sent[1] the one before, which OUT shows just
    // after the edge.
    logic [6:0] prbs = 7'h7f;
    logic [1:0] sent = 2'b11;

    always @(posedge clk) begin
        prbs <= {prbs[5:0], prbs[6] ^ prbs[5]};
        sent <= {sent[0], prbs[6]};
    end

    assign out = sense[0];
    assign drive = {pd, sent[0], rdy};

    // SEQUENCE
    initial begin
        #20000  wake_req = 1'b1;     // request during reset
        #20000  rst_n = 1'b1;
        #260000 wake_req = 1'b0;     // power-down from operation
        #50000  wake_req = 1'b1;
        #40000  wake_req = 1'b0;     // power-down while waking
        #30000  wake_req = 1'b1;
        #200000 rst_n = 1'b0;        // reset from operation
        #40000  rst_n = 1'b1;
    end

    // CHECKS
    int  failures = 0;
    int  pd_in_reset = 0;
    int  rdy_with_pd = 0;
    int  wrong_bits = 0;
    int  early_rdy = 0;
    int  wake_time = 0;
    int  wrong_pd = 0;
    int  wrong_wakes = 0;
    int  wrong_latency = 0;
    int  latencies = 0;
    int  edges_after_request = 0;
    logic latency_armed = 1'b0;
    logic pd_at_request;
    int  unknown = 0;
    int  bits = 0;
    int  wakes = 0;
    int  settled = 0;
    time pd_fell = 0;
    time request_changed = 0;
    time released = 0;
    time wake_longest = 0;
    time settled_from = 0;
    time settle_longest = 0;
    logic rdy_before = 1'b0;
    logic pd_before = 1'b1;

    task automatic fault(inout int count, input string what);
        count++;
        failures++;
        if (failures <= 20)
            $display("logic: fail at %0t ps: %s", $time, what);
    endtask

    // A request edge that must move PD arms the latency check.
    always @(wake_req) begin
        request_changed = $time;
        edges_after_request = 0;
        pd_at_request = pd;
        latency_armed = rst_n && $time - released > RELEASE_CYCLES * PERIOD && wake_req === pd;
    end
    always @(posedge rst_n) released = $time;

    always @(posedge clk) begin
        edges_after_request++;
        #CHECK_DELAY;

        if (!rst_n && pd !== 1'b1)
            fault(pd_in_reset, "PD not high during reset");
        if ((^{pd, rdy}) === 1'bx)
            fault(unknown, "PD or RDY unknown");
        if (rdy && pd)
            fault(rdy_with_pd, "RDY high while PD is high");

        if (!pd && out === sent[1]) begin
            if (settled == 0)
                settled_from = $time - CHECK_DELAY;
            settled++;
        end else begin
            settled = 0;
        end

        // PD against the request
        // Within SYNC_CYCLES of a request edge, or RELEASE_CYCLES of the reset
        // releasing, either level of PD is right.
        if (rst_n && $time - request_changed > SYNC_CYCLES * PERIOD) begin
            if (wake_req && $time - released > RELEASE_CYCLES * PERIOD && pd !== 1'b0)
                fault(wrong_pd, "PD not low with the request held");
            if (!wake_req && pd !== 1'b1)
                fault(wrong_pd, "PD not high without a request");
        end
        if (pd_before && !pd)
            pd_fell = $time - CHECK_DELAY;

        // Request latency
        // The two-stage synchroniser holds PD at the first clock edge after a
        // request edge, and the PD register moves it at the third.
        if (latency_armed && edges_after_request == 1 && pd !== pd_at_request)
            fault(wrong_latency, "PD moved at the first clock edge after the request");
        if (latency_armed && edges_after_request == 3) begin
            latencies++;
            latency_armed = 1'b0;
            if (pd === pd_at_request)
                fault(wrong_latency, "PD not moved by the third clock edge after the request");
        end

        // RDY rising
        if (rdy && !rdy_before) begin
            wakes++;
            if ($time - CHECK_DELAY - pd_fell != WAKE_CYCLES * PERIOD)
                fault(wake_time, "RDY rose off the wake count");
            if ($time - CHECK_DELAY - pd_fell < WAKE_MIN || $time - CHECK_DELAY - pd_fell > WAKE_MAX)
                fault(wake_time, "wake time outside 46.5 to 100 ns");
            if (settled < SETTLED_BITS)
                fault(early_rdy, "RDY rose before OUT was settled");
            if ($time - CHECK_DELAY - pd_fell > wake_longest)
                wake_longest = $time - CHECK_DELAY - pd_fell;
            if (settled_from - pd_fell > settle_longest)
                settle_longest = settled_from - pd_fell;
        end

        // DATA
        if (rdy) begin
            bits++;
            if (out !== sent[1])
                fault(wrong_bits, $sformatf("OUT is %b, sent %b", out, sent[1]));
        end

        rdy_before = rdy;
        pd_before = pd;
    end

    // SUMMARY
    // The figures go to their own file, because ngspice's progress lines
    // share the terminal.
    initial begin
        int summary;

        #END;
        if (wakes != WAKES)
            fault(wrong_wakes, $sformatf("%0d wake-ups instead of %0d", wakes, WAKES));
        if (latencies != LATENCIES)
            fault(wrong_latency, $sformatf("%0d request latencies checked instead of %0d", latencies, LATENCIES));
        summary = $fopen("logic_bench.txt", "w");
        $fdisplay(summary, "failures = %0d", failures);
        $fdisplay(summary, "pd_in_reset = %0d", pd_in_reset);
        $fdisplay(summary, "rdy_with_pd = %0d", rdy_with_pd);
        $fdisplay(summary, "wrong_bits = %0d", wrong_bits);
        $fdisplay(summary, "early_rdy = %0d", early_rdy);
        $fdisplay(summary, "wake_time = %0d", wake_time);
        $fdisplay(summary, "wrong_pd = %0d", wrong_pd);
        $fdisplay(summary, "wrong_wakes = %0d", wrong_wakes);
        $fdisplay(summary, "wrong_latency = %0d", wrong_latency);
        $fdisplay(summary, "latencies = %0d", latencies);
        $fdisplay(summary, "unknown = %0d", unknown);
        $fdisplay(summary, "bits = %0d", bits);
        $fdisplay(summary, "wakes = %0d", wakes);
        $fdisplay(summary, "wake_ns = %0.3f", wake_longest / 1000.0);
        $fdisplay(summary, "settle_ns = %0.3f", settle_longest / 1000.0);
        $fclose(summary);
        $finish;
    end

endmodule
