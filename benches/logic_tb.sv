// jalcmx control logic testbench

`timescale 1ns/1ps

// gain selects of one control logic against the code that it was given, and the code that they apply
// The expected code passes through the same two falling-edge stages as G and rests at gain 2
// while EN is low. Every select change while EN is high must fall on a falling CLK edge.
module jalcmx_select_check (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] gain,
    input  logic       gs1, gsh, gf1, gr1, gf3, gr3, gf4, gr4,
    output logic [1:0] code,
    output int         failures,
    output int         checks
);

    // decode table, {GSH, GF1, GF3, GF4} for each code
    function automatic logic [3:0] selects_of(input logic [1:0] gain_code);
        case (gain_code)
            2'd0: return 4'b1001;
            2'd1: return 4'b0001;
            2'd2: return 4'b0010;
            2'd3: return 4'b0100;
            default: return 4'bxxxx;
        endcase
    endfunction

    // code that a set of selects applies, unknown for a set outside the table
    function automatic logic [1:0] code_of(input logic [3:0] selects);
        for (int gain_code = 0; gain_code < 4; gain_code++)
            if (selects === selects_of(gain_code))
                return gain_code;
        return 2'bxx;
    endfunction

    logic [1:0] sampled = 2'd1;
    logic [1:0] applied = 2'd1;
    real last_fall = -1.0;
    string name;

    // name failures by the instance path
    // Icarus 13 fails to bind a string parameter passed down to a module with tasks, so the lane's
    // name can't be given as one.
    initial name = $sformatf("%m");

    assign code = code_of({gsh, gf1, gf3, gf4});

    task automatic fail(input string message);
        failures++;
        $display("logic: FAIL %s at %0.1f ns: %s", name, $realtime, message);
    endtask

    // compare the selects and their complements with a code
    task automatic compare(input logic [1:0] expected, input string when);
        checks++;
        if ({gsh, gf1, gf3, gf4} !== selects_of(expected))
            fail($sformatf("GSH GF1 GF3 GF4 are %b%b%b%b %s, expected %b for code %0d",
                           gsh, gf1, gf3, gf4, when, selects_of(expected), expected));
        if ({gs1, gr1, gr3, gr4} !== ~{gsh, gf1, gf3, gf4})
            fail($sformatf("GS1 GR1 GR3 GR4 are %b%b%b%b against GSH GF1 GF3 GF4 %b%b%b%b %s",
                           gs1, gr1, gr3, gr4, gsh, gf1, gf3, gf4, when));
    endtask

    // pass the expected code through two falling edges, and reset it with EN
    always @(negedge clk) begin
        last_fall = $realtime;
        if (en === 1'b1) begin
            applied = sampled;
            sampled = gain;
        end
    end

    always @(negedge en) begin
        sampled = 2'd1;
        applied = 2'd1;
        #0.001 compare(2'd1, "1 ps after EN fell");
    end

    // check the table just after each falling edge
    always @(negedge clk) begin
        #1;
        compare(applied, en === 1'b1 ? "after a falling edge" : "after a falling edge with EN low");
    end

    // check that the selects move only on a falling edge while EN is high, and rest at gain 2 while it is low
    always @(gs1 or gsh or gf1 or gr1 or gf3 or gr3 or gf4 or gr4) begin
        checks++;
        if (en === 1'b1) begin
            if (clk !== 1'b0 || $realtime != last_fall)
                fail($sformatf("selects changed to GSH GF1 GF3 GF4 %b%b%b%b with CLK %b, %0.1f ns after the last falling edge",
                               gsh, gf1, gf3, gf4, clk, $realtime - last_fall));
        end else if ($realtime > 0 && {gsh, gf1, gf3, gf4} !== selects_of(2'd1)) begin
            fail($sformatf("selects changed to GSH GF1 GF3 GF4 %b%b%b%b while EN is %b", gsh, gf1, gf3, gf4, en));
        end
    end

endmodule

// one enable sequence on its own control logic and two models
module jalcmx_logic_lane #(
    parameter string NAME = "lane",
    parameter real OFFSET_NS = 0.0,
    parameter logic [1:0] CODE = 2'd1,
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
    logic gs1, gsh, gf1, gr1, gf3, gr3, gf4, gr4;
    logic [1:0] code;
    int lane_failures = 0;
    int lane_checks = 0;
    int select_failures, select_checks;
    real vinp = 0.725, vinn = 0.475;
    real low_p, low_n, low_cm, high_p, high_n, high_cm;
    int edges = 0;
    int rises = 0;
    real ready_cm_low[$], ready_cm_high[$];
    real drift_low, drift_high;

    // G held at the lane's code, so that each EN rise moves the selects from gain 2
    jalcmx_ctrl ctrl (.CLK(clk), .EN(en), .G(CODE), .RUN(run), .READY(ready),
                      .GS1(gs1), .GSH(gsh), .GF1(gf1), .GR1(gr1), .GF3(gf3), .GR3(gr3), .GF4(gf4), .GR4(gr4));

    jalcmx_select_check selects (
        .clk(clk), .en(en), .gain(CODE), .gs1(gs1), .gsh(gsh), .gf1(gf1), .gr1(gr1), .gf3(gf3), .gr3(gr3),
        .gf4(gf4), .gr4(gr4), .code(code), .failures(select_failures), .checks(select_checks));

    assign failures = lane_failures + select_failures;
    assign checks = lane_checks + select_checks;

    jalcmx_model #(.VDD(VDD), .VOCM_START(0.0)) model_low (
        .clk(clk), .run(run), .code(code), .vinp(vinp), .vinn(vinn),
        .voutp(low_p), .voutn(low_n), .vocm(low_cm));

    jalcmx_model #(.VDD(VDD), .VOCM_START(VDD)) model_high (
        .clk(clk), .run(run), .code(code), .vinp(vinp), .vinn(vinn),
        .voutp(high_p), .voutn(high_n), .vocm(high_cm));

    task automatic fail(input string message);
        lane_failures++;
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
        lane_checks++;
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
        lane_checks++;
        if ($realtime > 0 && clk !== 1'b0)
            fail($sformatf("RUN changed to %b while CLK is %b", run, clk));
    end

    // check that READY falls with EN
    always @(negedge en) begin
        #0.001;
        lane_checks++;
        if (ready !== 1'b0)
            fail($sformatf("READY is %b 1 ps after EN fell", ready));
    end

    // check each READY rise and keep the common modes just after it
    always @(posedge ready) begin
        lane_checks++;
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
        lane_checks++;
        if (drift_low > CM_DRIFT || drift_low < -CM_DRIFT
                || drift_high > CM_DRIFT || drift_high < -CM_DRIFT)
            fail($sformatf("common mode still moves by %g and %g V over ten cycles",
                           drift_low, drift_high));
        lane_checks++;
        if (rises != 3)
            fail($sformatf("READY rose %0d times, not 3", rises));

        // check the common mode at every READY rise against the steady state
        foreach (ready_cm_low[i]) begin
            lane_checks++;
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

// every change of code on one control logic and its model, with EN low once and at the rise of RUN
module jalcmx_gain_lane #(
    parameter string NAME = "gain",
    parameter real VDD = 1.2
) (
    input  logic clk,
    output int   failures,
    output int   checks
);

    localparam real PERIOD_NS = 100.0;
    localparam int HOLD_CYCLES = 5;
    localparam int CHANGES = 12;
    localparam real INPUT = 0.05;             // differential, V
    localparam real GAIN_TOLERANCE = 0.02;    // above the model's loop-gain error of 0.9% at gain 8

    // walk through the complete graph of the four codes, so that each of the 12 ordered pairs occurs once
    // Code n of the walk sits at bits 2n and 2n + 1, so the list reads from its end: 0 1 2 3 0 2 1 3 2 0 3 1 0.
    localparam logic [2*(CHANGES+1)-1:0] WALK = {2'd0, 2'd1, 2'd3, 2'd0, 2'd2, 2'd3, 2'd1, 2'd2, 2'd0, 2'd3,
                                                 2'd2, 2'd1, 2'd0};

    logic en = 1'b0;
    logic [1:0] gain;
    logic run, ready;
    logic gs1, gsh, gf1, gr1, gf3, gr3, gf4, gr4;
    logic [1:0] code;
    logic [1:0] amplify_code;
    logic [15:0] pairs = '0;
    int lane_failures = 0;
    int lane_checks = 0;
    int select_failures, select_checks;
    int falls = 0;
    int enabled_at;
    real vinp = 0.6 + INPUT / 2, vinn = 0.6 - INPUT / 2;
    real voutp, voutn, vocm;

    jalcmx_ctrl ctrl (.CLK(clk), .EN(en), .G(gain), .RUN(run), .READY(ready),
                      .GS1(gs1), .GSH(gsh), .GF1(gf1), .GR1(gr1), .GF3(gf3), .GR3(gr3), .GF4(gf4), .GR4(gr4));

    jalcmx_select_check selects (
        .clk(clk), .en(en), .gain(gain), .gs1(gs1), .gsh(gsh), .gf1(gf1), .gr1(gr1), .gf3(gf3), .gr3(gr3),
        .gf4(gf4), .gr4(gr4), .code(code), .failures(select_failures), .checks(select_checks));

    assign failures = lane_failures + select_failures;
    assign checks = lane_checks + select_checks;

    jalcmx_model #(.VDD(VDD)) model (
        .clk(clk), .run(run), .code(code), .vinp(vinp), .vinn(vinn),
        .voutp(voutp), .voutn(voutn), .vocm(vocm));

    task automatic fail(input string message);
        lane_failures++;
        $display("logic: FAIL %s at %0.1f ns: %s", NAME, $realtime, message);
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    // offset of change n from its falling edge: mid-sample, 0.5 ns either side of each edge, mid-amplify
    function automatic real offset(input int n);
        case (n % 6)
            0: return 25.0;
            1: return 49.5;
            2: return 50.5;
            3: return 75.0;
            4: return 99.5;
            default: return 100.5;
        endcase
    endfunction

    // check the code that the selects apply just after a falling edge
    task automatic expect_code(input logic [1:0] expected, input string when);
        lane_checks++;
        if (code !== expected)
            fail($sformatf("selects apply code %b %s, expected %0d", code, when, expected));
    endtask

    // change G and check that the selects take it at the second falling edge and not before
    task automatic change_code(input logic [1:0] next);
        logic [1:0] last;
        int first;
        last = gain;
        gain = next;
        first = falls;
        wait (falls == first + 1);
        #1 expect_code(last, "one falling edge after a change of G");
        wait (falls == first + 2);
        #1 expect_code(next, "two falling edges after a change of G");
        if (code === next) begin
            pairs[4 * last + next] = 1'b1;
            $display("logic: %s code %0d to %0d applied at the second falling edge", NAME, last, next);
        end
    endtask

    always @(negedge clk)
        falls++;

    // check the model's gain at the end of each amplify phase against the code applied in it
    always @(posedge clk) begin
        if (run === 1'b1) begin
            amplify_code = code;
            #(PERIOD_NS / 2 - 1.0);
            lane_checks++;
            // the comparison is written so that a NaN output fails
            if ($isunknown(amplify_code))
                fail("amplify phase with an unknown code");
            else if (!((voutp - voutn) / (INPUT * (1 << amplify_code)) - 1.0 <= GAIN_TOLERANCE
                       && (voutp - voutn) / (INPUT * (1 << amplify_code)) - 1.0 >= -GAIN_TOLERANCE))
                fail($sformatf("model output %.4f V at code %0d, expected %.4f V", voutp - voutn, amplify_code,
                               INPUT * (1 << amplify_code)));
        end
    end

    initial begin
        // enable with the first code, which applies at the second falling edge, before RUN rises
        gain = WALK[1:0];
        wait_until(3 * PERIOD_NS + 25.0);
        en = 1'b1;
        enabled_at = falls;

        // change the code in the cycle in which RUN rises, then walk through the other pairs
        @(posedge run);
        lane_checks++;
        if (falls != enabled_at + 3)
            fail($sformatf("RUN rose at falling edge %0d after enable, expected 3", falls - enabled_at));
        #25.0 change_code(WALK[3:2]);
        for (int n = 2; n <= CHANGES; n++) begin
            wait_until(PERIOD_NS * (7 + HOLD_CYCLES * (n - 1)) + offset(n));
            change_code(WALK[2 * n +: 2]);
        end

        // drop EN with a code other than gain 2 applied, change G while EN is low, raise EN
        wait_until(PERIOD_NS * 70 + 75.0);
        en = 1'b0;
        wait_until(PERIOD_NS * 72 + 25.0);
        gain = 2'd3;
        repeat (3) begin
            @(negedge clk);
            #1 expect_code(2'd1, "with EN low after a change of G");
        end
        wait_until(PERIOD_NS * 76 + 25.0);
        en = 1'b1;
        @(negedge clk);
        #1 expect_code(2'd1, "one falling edge after EN rose");
        @(negedge clk);
        #1 expect_code(2'd3, "two falling edges after EN rose");

        // check that the walk met every ordered pair
        wait_until(PERIOD_NS * 90);
        lane_checks++;
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (from != to && !pairs[4 * from + to])
                    fail($sformatf("change of code %0d to %0d not applied", from, to));
        $display("logic: %s %0d of 12 code changes applied at the second falling edge", NAME, $countones(pairs));
    end

endmodule

module jalcmx_logic_tb;

    localparam int LANES = 7;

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

    // enable in the middle of each phase and 0.5 ns from each edge, with G at gains 2 and 1 in turn
    jalcmx_logic_lane #(.NAME("sample"), .OFFSET_NS(-25.0), .CODE(2'd1))
        sample (.clk(clk), .failures(failures[0]), .checks(checks[0]));
    jalcmx_logic_lane #(.NAME("before_rise"), .OFFSET_NS(-0.5), .CODE(2'd0))
        before_rise (.clk(clk), .failures(failures[1]), .checks(checks[1]));
    jalcmx_logic_lane #(.NAME("after_rise"), .OFFSET_NS(0.5), .CODE(2'd1))
        after_rise (.clk(clk), .failures(failures[2]), .checks(checks[2]));
    jalcmx_logic_lane #(.NAME("amplify"), .OFFSET_NS(25.0), .CODE(2'd0))
        amplify (.clk(clk), .failures(failures[3]), .checks(checks[3]));
    jalcmx_logic_lane #(.NAME("before_fall"), .OFFSET_NS(49.5), .CODE(2'd1))
        before_fall (.clk(clk), .failures(failures[4]), .checks(checks[4]));
    jalcmx_logic_lane #(.NAME("after_fall"), .OFFSET_NS(50.5), .CODE(2'd0))
        after_fall (.clk(clk), .failures(failures[5]), .checks(checks[5]));

    // every change of code
    jalcmx_gain_lane #(.NAME("gain"))
        gain (.clk(clk), .failures(failures[6]), .checks(checks[6]));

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
