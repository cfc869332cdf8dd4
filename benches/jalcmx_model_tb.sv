// jalcmx model records for the model bench
`timescale 1ns / 1ps

`define FITTED .GROUP1(GROUP1), .GROUP2(GROUP2), .GROUP3(GROUP3), .GROUP4(GROUP4), \
    .LOOP_GAIN(LOOP_GAIN), .OFFSET(OFFSET), .K2(K2), .K3(K3), .MEMORY(MEMORY), .MEMORY3(MEMORY3), \
    .DELAY(DELAY), .SLEW_RATE(SLEW_RATE), .LINEAR_RANGE(LINEAR_RANGE), .TAU1(TAU1), .TAU2(TAU2), \
    .WEIGHT1(WEIGHT1), .RING_FREQ(RING_FREQ), .RING_SINE(RING_SINE), \
    .TRACK_SPACING(TRACK_SPACING), .TRACK_DELAY0(TRACK_DELAY0), .TRACK_DELAY1(TRACK_DELAY1), \
    .TRACK_DELAY2(TRACK_DELAY2), .TRACK_DELAY3(TRACK_DELAY3), .TRACK_DELAY4(TRACK_DELAY4), \
    .HOLD_GAIN(HOLD_GAIN), .HOLD_FEED(HOLD_FEED), \
    .HOLD_OFFSET(HOLD_OFFSET), .VCM(VCM), .VDD(VDD), \
    .CR_OVER_CC(CR_OVER_CC), .INJECTION(INJECTION), .LEAKAGE(LEAKAGE)

// Prints "sine CODE V" at the end of each recorded amplify phase for codes 1 (gain 2), 0 and 3,
// "step T V" through the stretched step, and "startup RAIL CM30 STEADY" for each rail, all in V and ns.
module jalcmx_model_tb #(
    parameter real GROUP1           = 1.0,
    parameter real GROUP2           = 1.0,
    parameter real GROUP3           = 2.0,
    parameter real GROUP4           = 4.0,
    parameter real LOOP_GAIN        = 430.0,
    parameter real OFFSET           = 0.10e-3,
    parameter real K2               = -0.16e-3,
    parameter real K3               = -0.39e-3,
    parameter real MEMORY           = 0.0,
    parameter real MEMORY3          = 0.0,
    parameter real DELAY            = 1.50,
    parameter real SLEW_RATE        = 0.0621,
    parameter real LINEAR_RANGE     = 0.205,
    parameter real TAU1             = 4.13,
    parameter real TAU2             = 4.13,
    parameter real WEIGHT1          = 1.0,
    parameter real RING_FREQ        = 0.0346,
    parameter real RING_SINE        = -0.031,
    parameter real TRACK_SPACING    = 0.03125,
    parameter real TRACK_DELAY0     = 0.0,
    parameter real TRACK_DELAY1     = 0.0,
    parameter real TRACK_DELAY2     = 0.0,
    parameter real TRACK_DELAY3     = 0.0,
    parameter real TRACK_DELAY4     = 0.0,
    parameter real HOLD_GAIN        = 1.095,
    parameter real HOLD_FEED        = -0.048,
    parameter real HOLD_OFFSET      = -0.61e-3,
    parameter real VCM              = 0.6,
    parameter real VDD              = 1.2,
    parameter real CR_OVER_CC       = 0.446,
    parameter real INJECTION        = 3.38e-3,
    parameter real LEAKAGE          = 0.40e-6,
    parameter int  SINE_POINTS  = 1024,
    parameter int  SINE_BIN     = 211,
    parameter int  SETTLE_CYCLES = 32,
    parameter int  STARTUP_CYCLES = 30,
    parameter int  STEADY_CYCLES = 300
);

    localparam real PERIOD = 100.0;
    localparam real AMPLITUDE = 0.125;   // each side at gain 2, for 1.0 Vpp differential at the output

    logic clk = 1'b0;
    logic step_clk = 1'b0;
    logic run_high = 1'b1;
    logic run_low = 1'b0;
    logic run_startup = 1'b0;
    logic sine_done = 1'b0;
    real low_at, high_at;
    real sine_p, sine_n, unity_p, unity_n, eight_p, eight_n, step_p, step_n, quiet = VCM;
    real sine_outp, sine_outn, sine_cm, step_outp, step_outn, step_cm;
    real unity_outp, unity_outn, unity_cm, eight_outp, eight_outn, eight_cm;
    real low_outp, low_outn, low_cm, high_outp, high_outn, high_cm;

    jalcmx_model #(`FITTED, .VOCM_START(VCM)) sine (.clk(clk), .run(run_high), .code(2'd1),
        .vinp(sine_p), .vinn(sine_n), .voutp(sine_outp), .voutn(sine_outn), .vocm(sine_cm));
    jalcmx_model #(`FITTED, .VOCM_START(VCM)) unity (.clk(clk), .run(run_high), .code(2'd0),
        .vinp(unity_p), .vinn(unity_n), .voutp(unity_outp), .voutn(unity_outn), .vocm(unity_cm));
    jalcmx_model #(`FITTED, .VOCM_START(VCM)) eight (.clk(clk), .run(run_high), .code(2'd3),
        .vinp(eight_p), .vinn(eight_n), .voutp(eight_outp), .voutn(eight_outn), .vocm(eight_cm));
    jalcmx_model #(`FITTED, .VOCM_START(VCM)) step (.clk(step_clk), .run(run_high), .code(2'd1),
        .vinp(step_p), .vinn(step_n), .voutp(step_outp), .voutn(step_outn), .vocm(step_cm));
    jalcmx_model #(`FITTED, .VOCM_START(0.0)) from_low (.clk(clk), .run(run_startup), .code(2'd1),
        .vinp(quiet), .vinn(quiet), .voutp(low_outp), .voutn(low_outn), .vocm(low_cm));
    jalcmx_model #(`FITTED, .VOCM_START(VDD)) from_high (.clk(clk), .run(run_startup), .code(2'd1),
        .vinp(quiet), .vinn(quiet), .voutp(high_outp), .voutn(high_outn), .vocm(high_cm));

    // clock: amplify from 50 to 100 ns of each period
    always begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // sine inputs, coherent with the clock, at the same output at gains 2, 1 and 8
    always begin
        sine_p = VCM + AMPLITUDE * $sin(6.283185307179586 * SINE_BIN * $realtime / (SINE_POINTS * PERIOD));
        sine_n = 2.0 * VCM - sine_p;
        unity_p = VCM + 2.0 * (sine_p - VCM);
        unity_n = 2.0 * VCM - unity_p;
        eight_p = VCM + 0.25 * (sine_p - VCM);
        eight_n = 2.0 * VCM - eight_p;
        #0.1;
    end

    // record the sines at the end of each amplify phase
    initial begin
        repeat (SETTLE_CYCLES) @(negedge clk);
        repeat (SINE_POINTS) begin
            @(posedge clk);
            #(PERIOD / 2 - 1.0);
            $display("sine 1 %.9f", sine_outp - sine_outn);
            $display("sine 0 %.9f", unity_outp - unity_outn);
            $display("sine 3 %.9f", eight_outp - eight_outn);
        end
        sine_done = 1'b1;
    end

    // step: three cycles at negative full scale, then an amplify phase of 200 ns at positive full scale
    initial begin
        step_p = VCM - AMPLITUDE;
        step_n = VCM + AMPLITUDE;
        repeat (3) begin
            #50 step_clk = 1'b1;
            #50 step_clk = 1'b0;
        end
        #10 step_p = VCM + AMPLITUDE;
        step_n = VCM - AMPLITUDE;
        #40 step_clk = 1'b1;

        // print halfway between the model's updates, so that no print races an update
        #0.05;
        repeat (2000) begin
            $display("step %.2f %.9f", $realtime, step_outp - step_outn);
            #0.1;
        end
        step_clk = 1'b0;
    end

    // start-up from either rail: RUN rises at the third falling edge
    initial begin
        repeat (3) @(negedge clk);
        run_startup = 1'b1;
        repeat (STARTUP_CYCLES) @(posedge clk);
        #(PERIOD / 2 - 1.0);
        low_at = low_cm;
        high_at = high_cm;
        repeat (STEADY_CYCLES - STARTUP_CYCLES) @(posedge clk);
        #(PERIOD / 2 - 1.0);
        $display("startup 0 %.12f %.12f", low_at, low_cm);
        $display("startup 1 %.12f %.12f", high_at, high_cm);
        wait (sine_done);
        $finish;
    end

endmodule
