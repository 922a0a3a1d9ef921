// Self-checking testbench of the wake-up sequencer around the receiver model, run by ngspice through d_cosim.

`timescale 1ps / 1ps

module sawrx_wake_bench (
    input  wire [0:0] sense,  // OUT of the receiver model, x between 10 % and 90 % of VDD
    output wire [8:0] drive   // PD, the two data bits, their complements, RDY, DIFF, HYS1, HYS0
);

    localparam int  WAKE_CYCLES = 32;
    localparam time PERIOD = 2500;
    localparam time WAKE_MIN = 46500;    // twice the worst wake-up on transistors
    localparam time WAKE_MAX = 100000;   // the specification's wake-up time
    localparam int  SYNC_CYCLES = 3;     // request synchroniser and the PD register
    localparam int  RELEASE_CYCLES = 5;  // reset synchroniser ahead of that
    localparam int  SETTLED_BITS = 8;    // longer than the longest PRBS-7 run
    localparam time CHECK_DELAY = 10;    // after the clock edge, ahead of any IN edge at OUT
    localparam int  MODE_CYCLES = 4;     // mode synchroniser, its hold cycle and the PD register
    localparam int  MODE_SETTLE = 6;     // PD falls again two edges after it rose for a mode
    localparam int  WAKES = 8;           // full wake-ups in the sequence below
    localparam int  LATENCIES = 6;       // request edges that move PD in the sequence below
    localparam int  MODE_LATENCIES = 4;  // mode requests made while RDY is high
    localparam int  MODE_CHANGES = 6;    // mode pin changes in the sequence below
    localparam int  PROBES = 6;          // hysteresis probes in the sequence below

    // HYSTERESIS PROBE
    // Two data bits drive IN through equal resistors from VREF -/+ 200 mV and
    // VREF -/+ 168 mV, so IN is 184 mV from VREF when they agree and 16 mV
    // when they differ, and INB is the mirror image. Half of each code's
    // nominal width decides whether 16 mV (32 mV between IN and INB in the
    // differential mode) moves OUT. Each half width lies at least 4 mV from
    // the probe in the model's defaults.
    localparam int  PROBE_MV = 16;
    localparam int  PROBE_HOLD = 3;      // bits at 184 mV ahead of each probe level
    localparam int  PROBE_BITS = 8;      // bits at the probe level, longer than the slowest trip
    localparam time END = 1830000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       wake_req = 1'b0;
    logic       diff_req = 1'b0;
    logic [1:0] hys_req = 2'b00;
    logic       pd, rdy, diff;
    logic [1:0] hys;
    logic       out;

    // The default WAKE_CYCLES is the one under test.
    sawrx_wake dut (
        .clk(clk), .rst_n(rst_n), .wake_req(wake_req), .diff_req(diff_req), .hys_req(hys_req),
        .pd(pd), .rdy(rdy), .diff(diff), .hys(hys)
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

    logic probing = 1'b0;
    logic probe_big, probe_small;
    logic data_big, data_small;
    int   probe_quiet = 0;

    assign data_big = probing ? probe_big : sent[0];
    assign data_small = probing ? probe_small : sent[0];
    assign out = sense[0];
    assign drive = {pd, data_big, data_small, !data_big, !data_small, rdy, diff, hys};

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
        #120000 probe();             // single-ended, code 00
        #12000  hys_req = 2'b11;
        #110000 probe();             // single-ended, code 11
        #12000  diff_req = 1'b1;
        #110000 probe();             // differential, code 11
        #12000  {diff_req, hys_req} = 3'b010;  // two bits at once
        #110000 probe();             // single-ended, code 10
        #12000  wake_req = 1'b0;
        #20000  {diff_req, hys_req} = 3'b101;  // mode change while powered down
        #30000  wake_req = 1'b1;
        #100000 probe();             // differential, code 01
        #12000  hys_req = 2'b00;
        #30000  diff_req = 1'b0;     // mode change while waking
        #110000 probe();             // single-ended, code 00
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

    int  mode_with_pd_low = 0;
    int  wrong_mode = 0;
    int  mode_latency = 0;
    int  mode_latencies = 0;
    int  mode_changes = 0;
    int  wrong_hysteresis = 0;
    int  probes = 0;
    int  edges_after_mode = 0;
    logic mode_armed = 1'b0;
    time mode_requested = 0;
    logic [2:0] mode_before = 3'b000;

    task automatic fault(inout int count, input string what);
        count++;
        failures++;
        if (failures <= 20)
            $display("logic: fail at %0t ps: %s", $time, what);
    endtask

    function automatic int half_width_mv(input logic [1:0] code);
        case (code)
            2'b01:   return 10;
            2'b10:   return 20;
            2'b11:   return 30;
            default: return 0;
        endcase
    endfunction

    // One probe of the applied mode, from 184 mV above to 16 mV below VREF,
    // then from 184 mV below to 16 mV above. OUT must follow the small level
    // unless half the width exceeds it.
    task automatic probe;
        int  reach;
        logic follows;

        reach = diff ? 2 * PROBE_MV : PROBE_MV;
        follows = half_width_mv(hys) < reach;
        @(posedge clk);
        probing = 1'b1;
        probes++;
        for (int level = 1; level >= 0; level--) begin
            {probe_big, probe_small} = {level[0], level[0]};
            repeat (PROBE_HOLD) @(posedge clk);
            {probe_big, probe_small} = {!level[0], level[0]};
            repeat (PROBE_BITS) @(posedge clk);
            #CHECK_DELAY;
            if (!rdy || out !== (follows ? !level[0] : level[0]))
                fault(wrong_hysteresis, $sformatf("OUT is %b after %0d mV with DIFF %b and code %b", out,
                      level ? -PROBE_MV : PROBE_MV, diff, hys));
        end
        probing = 1'b0;
        probe_quiet = 2;
    endtask

    // A mode request made while RDY is high arms the mode latency check.
    always @(diff_req or hys_req) begin
        mode_requested = $time;
        edges_after_mode = 0;
        mode_armed = rst_n && rdy && wake_req;
    end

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
        edges_after_mode++;
        #CHECK_DELAY;

        if (!rst_n && ({pd, diff, hys} !== 4'b1000))
            fault(pd_in_reset, "PD not high or a mode pin not low during reset");
        if ((^{pd, rdy, diff, hys}) === 1'bx)
            fault(unknown, "PD, RDY or a mode pin unknown");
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
            if (wake_req && $time - released > RELEASE_CYCLES * PERIOD
                    && $time - mode_requested > MODE_SETTLE * PERIOD && pd !== 1'b0)
                fault(wrong_pd, "PD not low with the request held");
            if (!wake_req && pd !== 1'b1)
                fault(wrong_pd, "PD not high without a request");
        end
        if (pd_before && !pd) begin
            pd_fell = $time - CHECK_DELAY;
            if ({diff, hys} !== {diff_req, hys_req})
                fault(wrong_mode, "PD fell before the requested mode was applied");
        end

        // Mode pins
        if ({diff, hys} !== mode_before) begin
            mode_changes++;
            if (!pd_before || !pd)
                fault(mode_with_pd_low, "a mode pin changed on an edge where PD was low before or after");
            if ({diff, hys} !== {diff_req, hys_req})
                fault(wrong_mode, $sformatf("mode pins took %b, which was not requested", {diff, hys}));
        end
        if (rdy && {diff, hys} !== {diff_req, hys_req} && $time - mode_requested > MODE_CYCLES * PERIOD)
            fault(wrong_mode, "RDY high in a mode other than the one requested");
        if (mode_armed && edges_after_mode == MODE_CYCLES) begin
            mode_latencies++;
            mode_armed = 1'b0;
            if (pd !== 1'b1 || rdy !== 1'b0)
                fault(mode_latency, "PD not high and RDY not low by the fourth clock edge after a mode request");
        end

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
        if (rdy && !probing && probe_quiet == 0) begin
            bits++;
            if (out !== sent[1])
                fault(wrong_bits, $sformatf("OUT is %b, sent %b", out, sent[1]));
        end
        if (!probing && probe_quiet > 0)
            probe_quiet--;

        rdy_before = rdy;
        pd_before = pd;
        mode_before = {diff, hys};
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
        if (mode_latencies != MODE_LATENCIES)
            fault(mode_latency, $sformatf("%0d mode latencies checked instead of %0d", mode_latencies, MODE_LATENCIES));
        if (mode_changes != MODE_CHANGES)
            fault(wrong_mode, $sformatf("%0d mode changes instead of %0d", mode_changes, MODE_CHANGES));
        if (probes != PROBES)
            fault(wrong_hysteresis, $sformatf("%0d hysteresis probes instead of %0d", probes, PROBES));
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
        $fdisplay(summary, "mode_with_pd_low = %0d", mode_with_pd_low);
        $fdisplay(summary, "wrong_mode = %0d", wrong_mode);
        $fdisplay(summary, "mode_latency = %0d", mode_latency);
        $fdisplay(summary, "wrong_hysteresis = %0d", wrong_hysteresis);
        $fdisplay(summary, "mode_changes = %0d", mode_changes);
        $fdisplay(summary, "probes = %0d", probes);
        $fdisplay(summary, "bits = %0d", bits);
        $fdisplay(summary, "wakes = %0d", wakes);
        $fdisplay(summary, "wake_ns = %0.3f", wake_longest / 1000.0);
        $fdisplay(summary, "settle_ns = %0.3f", settle_longest / 1000.0);
        $fclose(summary);
        $finish;
    end

endmodule
