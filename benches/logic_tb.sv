// jalcmx control logic testbench

`timescale 1ns/1ps

// one enable sequence on its own control logic and two models
module jalcmx_logic_lane #(
    parameter string NAME = "lane",
    parameter real OFFSET_NS = 0.0,
    parameter real VDD = 1.2
) (
    input  logic clk,
    output int   failures,
    output int   checks
);

    localparam real PERIOD_NS = 100.0;
    localparam int RUN_EDGE = 3;
    localparam int READY_EDGE = RUN_EDGE + 32;
    localparam real CM_WINDOW = 0.005;
    localparam real CM_DRIFT = 0.0001;

    logic en = 1'b0;
    logic run, ready;
    real vinp = 0.725, vinn = 0.475;
    real low_p, low_n, low_cm, high_p, high_n, high_cm;
    int edges = 0;
    int rises = 0;
    real ready_cm_low[$], ready_cm_high[$];
    real drift_low, drift_high;

    jalcmx_ctrl ctrl (.CLK(clk), .EN(en), .RUN(run), .READY(ready));

    jalcmx_model #(.VDD(VDD), .VOCM_START(0.0)) model_low (
        .clk(clk), .run(run), .vinp(vinp), .vinn(vinn),
        .voutp(low_p), .voutn(low_n), .vocm(low_cm));

    jalcmx_model #(.VDD(VDD), .VOCM_START(VDD)) model_high (
        .clk(clk), .run(run), .vinp(vinp), .vinn(vinn),
        .voutp(high_p), .voutn(high_n), .vocm(high_cm));

    task automatic fail(input string message);
        failures++;
        $display("logic: FAIL %s at %0.1f ns: %s", NAME, $realtime, message);
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    // rising edge of cycle n
    function automatic real rise(input int n);
        return PERIOD_NS * n + PERIOD_NS / 2;
    endfunction

    // count falling edges since EN rose
    always @(posedge en)
        edges = 0;

    always @(negedge clk)
        if (en)
            edges++;

    // compare RUN and READY just after each falling edge
    always @(negedge clk) begin
        #1;
        checks++;
        if (en) begin
            if (run !== (edges >= RUN_EDGE))
                fail($sformatf("RUN is %b at edge %0d after enable", run, edges));
            if (ready !== (edges >= READY_EDGE))
                fail($sformatf("READY is %b at edge %0d after enable", ready, edges));
        end else begin
            if (run !== 1'b0)
                fail($sformatf("RUN is %b a falling edge after EN fell", run));
            if (ready !== 1'b0)
                fail($sformatf("READY is %b while EN is low", ready));
        end
    end

    // check that RUN moves only while CLK is low
    always @(run) begin
        checks++;
        if ($realtime > 0 && clk !== 1'b0)
            fail($sformatf("RUN changed to %b while CLK is %b", run, clk));
    end

    // check that READY falls with EN
    always @(negedge en) begin
        #0.001;
        checks++;
        if (ready !== 1'b0)
            fail($sformatf("READY is %b 1 ps after EN fell", ready));
    end

    // check each READY rise and keep the common modes just after it
    always @(posedge ready) begin
        checks++;
        rises++;
        if (en !== 1'b1)
            fail("READY rose while EN is low");
        else if (edges != READY_EDGE)
            fail($sformatf("READY rose at edge %0d after enable", edges));
        else
            $display("logic: %s READY at %0.1f ns, edge %0d", NAME, $realtime, edges);
        #1;
        ready_cm_low.push_back(low_cm);
        ready_cm_high.push_back(high_cm);
    end

    // enable, drop within one amplify phase, drop for five cycles
    initial begin
        wait_until(rise(3) + OFFSET_NS);
        en = 1'b1;
        wait_until(rise(50) + 20.0);
        en = 1'b0;
        wait_until(rise(50) + 30.0);
        en = 1'b1;
        wait_until(rise(100) + 25.0);
        en = 1'b0;
        wait_until(rise(105) + OFFSET_NS);
        en = 1'b1;

        // take the steady state from the last ten cycles
        wait_until(PERIOD_NS * 190 + 1.0);
        drift_low = low_cm;
        drift_high = high_cm;
        wait_until(PERIOD_NS * 200 + 1.0);
        drift_low = low_cm - drift_low;
        drift_high = high_cm - drift_high;
        checks++;
        if (drift_low > CM_DRIFT || drift_low < -CM_DRIFT
                || drift_high > CM_DRIFT || drift_high < -CM_DRIFT)
            fail($sformatf("common mode still moves by %g and %g V over ten cycles",
                           drift_low, drift_high));
        checks++;
        if (rises != 3)
            fail($sformatf("READY rose %0d times, not 3", rises));

        // check the common mode at every READY rise against the steady state
        foreach (ready_cm_low[i]) begin
            checks++;
            if (ready_cm_low[i] - low_cm > CM_WINDOW || low_cm - ready_cm_low[i] > CM_WINDOW
                    || ready_cm_high[i] - high_cm > CM_WINDOW
                    || high_cm - ready_cm_high[i] > CM_WINDOW)
                fail($sformatf("READY rise %0d with the common mode %.2f and %.2f mV off",
                               i + 1, 1e3 * (ready_cm_low[i] - low_cm),
                               1e3 * (ready_cm_high[i] - high_cm)));
        end
        $display("logic: %s common mode from 0 V %.2f mV, from %.2f V %.2f mV off at first READY",
                 NAME, 1e3 * (ready_cm_low[0] - low_cm), VDD,
                 1e3 * (ready_cm_high[0] - high_cm));
    end

endmodule

module jalcmx_logic_tb;

    localparam int LANES = 6;

    logic clk = 1'b0;
    int failures[LANES];
    int checks[LANES];
    int total_failures = 0;
    int total_checks = 0;

    // 10 MHz clock, amplify while high
    always begin
        #50 clk = 1'b1;
        #50 clk = 1'b0;
    end

    // enable in the middle of each phase and 0.5 ns from each edge
    jalcmx_logic_lane #(.NAME("sample"), .OFFSET_NS(-25.0))
        sample (.clk(clk), .failures(failures[0]), .checks(checks[0]));
    jalcmx_logic_lane #(.NAME("before_rise"), .OFFSET_NS(-0.5))
        before_rise (.clk(clk), .failures(failures[1]), .checks(checks[1]));
    jalcmx_logic_lane #(.NAME("after_rise"), .OFFSET_NS(0.5))
        after_rise (.clk(clk), .failures(failures[2]), .checks(checks[2]));
    jalcmx_logic_lane #(.NAME("amplify"), .OFFSET_NS(25.0))
        amplify (.clk(clk), .failures(failures[3]), .checks(checks[3]));
    jalcmx_logic_lane #(.NAME("before_fall"), .OFFSET_NS(49.5))
        before_fall (.clk(clk), .failures(failures[4]), .checks(checks[4]));
    jalcmx_logic_lane #(.NAME("after_fall"), .OFFSET_NS(50.5))
        after_fall (.clk(clk), .failures(failures[5]), .checks(checks[5]));

    // sum the lanes after the last check
    initial begin
        #20010;
        foreach (failures[i]) begin
            total_failures += failures[i];
            total_checks += checks[i];
        end
        if (total_checks == 0)
            total_failures++;
        $display("logic: %0d checks in %0d lanes, %0d failed", total_checks, LANES, total_failures);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
