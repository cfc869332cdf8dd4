// jalcmx real-number model
`timescale 1ns / 1ps

// The analog ports are real variables, which Icarus (iverilog -g2012) carries as module ports.
// Defaults are the tt fit of `signoff sim signoff/jalcmx.toml model --corner tt` on commit c7e824e,
// rounded; that fit had no memory terms and no sampling delays, so MEMORY, MEMORY3 and the
// TRACK_DELAY values default to zero. The bank ratio is
// an effective one: the ADC load's reset to VCM also pulls the common mode back each cycle.
// Every fitted parameter is the stage's at gain 2 (code 1). The comments above the functions below
// say how each code derives its own from them and from the capacitor groups.
module jalcmx_model #(
    // capacitor bank, drawn, in any one unit
    parameter real GROUP1           = 1.0,      // flips at gain 8
    parameter real GROUP2           = 1.0,      // never flips
    parameter real GROUP3           = 2.0,      // flips at gain 4
    parameter real GROUP4           = 4.0,      // flips at gains 1 and 2, alone samples at gain 1

    // gain and static nonlinearity
    parameter real LOOP_GAIN        = 430.0,    // loop gain at DC, amplify phase
    parameter real OFFSET           = 0.10e-3,  // differential output offset, V
    parameter real K2               = -0.16e-3, // second-order term of the output, 1/V
    parameter real K3               = -0.39e-3, // third-order term of the output, 1/V^2
    parameter real MEMORY           = 0.0,      // share of the last amplified output kept in the next one
    parameter real MEMORY3          = 0.0,      // its third-order term, 1/V^2, larger towards the ends of the range

    // settling in the amplify phase
    parameter real DELAY            = 1.50,     // from the rising clock to the start of the response, ns
    parameter real SLEW_RATE        = 0.0621,   // V/ns
    parameter real LINEAR_RANGE     = 0.205,    // error below which the response is linear, V
    parameter real TAU1             = 4.13,     // first time constant, ns
    parameter real TAU2             = 4.13,     // second time constant, ns
    parameter real WEIGHT1          = 1.0,      // share of the first pole in the linear error
    parameter real RING_FREQ        = 0.0346,   // ringing of a complex pole pair, GHz (0: two real poles)
    parameter real RING_SINE        = -0.031,   // sine term of the ringing

    // sampling: each side's charge sampled at the rising clock falls short of a moving input by its
    // slope times a delay that depends on the side's distance u from VCM, since the input switches'
    // resistance does; the delay is linear between its values at u = 0, 1, 2, 3 and 4 times
    // TRACK_SPACING and stays at the last beyond, and counts from the start of the clock's edge
    parameter real TRACK_SPACING    = 0.03125,  // V
    parameter real TRACK_DELAY0     = 0.0,      // ns
    parameter real TRACK_DELAY1     = 0.0,      // ns
    parameter real TRACK_DELAY2     = 0.0,      // ns
    parameter real TRACK_DELAY3     = 0.0,      // ns
    parameter real TRACK_DELAY4     = 0.0,      // ns

    // sample phase: held output and the input's feedthrough
    parameter real HOLD_GAIN        = 1.095,    // held over amplified output
    parameter real HOLD_FEED        = -0.048,   // share of the ideal output of the input being sampled, any code
    parameter real HOLD_OFFSET      = -0.61e-3, // V

    // common mode and its dual-bank feedback
    parameter real VCM              = 0.6,      // V
    parameter real VDD              = 1.2,      // V
    parameter real CR_OVER_CC       = 0.446,    // refresh over main capacitance, each bank transfer
    parameter real INJECTION        = 3.38e-3,  // common-mode offset that charge injection leaves, V
    parameter real LEAKAGE          = 0.40e-6,  // drift of the common mode from the leakage of the held banks, V/ns
    parameter real VOCM_START       = 0.6,      // common mode at power-up, V

    parameter real STEP             = 0.1       // output update interval, ns
) (
    input  logic       clk,
    input  logic       run,
    input  logic [1:0] code,    // gain 2^code, as the control logic's selects apply it
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn,
    output real        vocm
);

    real vd = OFFSET;
    real ended = OFFSET;
    real start = OFFSET;
    real target = OFFSET;
    real edge_time = 0.0;
    real common = VOCM_START;
    real share = 1.0;
    real inp_last = VCM;
    real inn_last = VCM;
    real slope_p = 0.0;
    real slope_n = 0.0;
    logic amplify = 1'b0;

    // units that flip onto the output in the amplify phase
    function automatic real flipped(input logic [1:0] gain_code);
        case (gain_code)
            2'd0, 2'd1: return GROUP4;
            2'd2:       return GROUP3;
            2'd3:       return GROUP1;
            default:    return 0.0;
        endcase
    endfunction

    // units that sample the input; at gain 1 groups 1 to 3 stay shorted across the pair
    function automatic real sampled(input logic [1:0] gain_code);
        return (gain_code == 2'd0) ? GROUP4 : GROUP1 + GROUP2 + GROUP3 + GROUP4;
    endfunction

    // ideal gain of the flip-around stage: the charge of every sampling unit lands on the flipped ones
    // An unknown code gives zero here, so that the held output stays finite before the control logic
    // resets, while the amplify phase of an unknown code gives no finite output at all.
    function automatic real ideal_gain(input logic [1:0] gain_code);
        return $isunknown(gain_code) ? 0.0 : sampled(gain_code) / flipped(gain_code);
    endfunction

    // feedback factor over that of gain 2
    // b2 = flipped Cu / (all units + Cx). All eight units load the summing node at every code, the
    // shorted ones at gain 1 too, so the ratio is flipped / GROUP4 whatever Cx is.
    function automatic real feedback_share(input logic [1:0] gain_code);
        return flipped(gain_code) / GROUP4;
    endfunction

    // static transfer: ideal gain, loop-gain error, polynomial of the output, and what is kept of
    // the last amplified output, MEMORY (last - ideal) + MEMORY3 (last^3 - ideal^3), which a held
    // input leaves all but zero
    // The loop gain is A0 b2, so it scales with the share. Offset, nonlinearity and memory are
    // errors at the summing node, which reach the output divided by b2, so they scale with 1 / share.
    function automatic real static_output(input real vin, input real last, input logic [1:0] gain_code);
        real ideal, linear, scale;
        scale = 1.0 / feedback_share(gain_code);
        ideal = ideal_gain(gain_code) * vin;
        linear = ideal / (1.0 + scale / LOOP_GAIN);
        return scale * OFFSET + linear + scale * (K2 * linear * linear + K3 * linear * linear * linear
               + MEMORY * (last - ideal) + MEMORY3 * (last * last * last - ideal * ideal * ideal));
    endfunction

    // normalised linear error t ns after slewing ends
    // The Miller capacitance follows b2, so the closed-loop time constants and the ringing, Cm / (gm b2),
    // are those of gain 2 at every code.
    function automatic real linear_error(input real t);
        if (RING_FREQ > 0.0)
            return $exp(-t / TAU1) * ($cos(6.283185307179586 * RING_FREQ * t)
                                      + RING_SINE * $sin(6.283185307179586 * RING_FREQ * t));
        return WEIGHT1 * $exp(-t / TAU1) + (1.0 - WEIGHT1) * $exp(-t / TAU2);
    endfunction

    // differential output t ns into the amplify phase
    // The first stage slews its tail current into Cm, and its pair leaves its linear range at a fixed
    // input, b2 times the output error, so slew rate and linear range scale with 1 / share. The
    // output stage is taken not to limit the slewing at the smaller Cm of gains 4 and 8.
    function automatic real response(input real t, input real from, input real to);
        real error, size, slewing, slew_rate, linear_range;
        error = to - from;
        size = (error < 0.0) ? -error : error;
        if (t <= 0.0)
            return from;
        slew_rate = SLEW_RATE / share;
        linear_range = LINEAR_RANGE / share;
        slewing = (size > linear_range) ? (size - linear_range) / slew_rate : 0.0;
        if (t < slewing)
            return from + ((error < 0.0) ? -slew_rate : slew_rate) * t;
        return to - ((error < 0.0) ? -1.0 : 1.0) * ((size < linear_range) ? size : linear_range)
                  * linear_error(t - slewing);
    endfunction

    // sampling delay at a distance u from VCM
    function automatic real track_delay(input real u);
        real x, low, high;
        x = ((u < 0.0) ? -u : u) / TRACK_SPACING;
        if (x >= 4.0)
            return TRACK_DELAY4;
        if (x < 1.0) begin
            low = TRACK_DELAY0; high = TRACK_DELAY1;
        end else if (x < 2.0) begin
            low = TRACK_DELAY1; high = TRACK_DELAY2; x = x - 1.0;
        end else if (x < 3.0) begin
            low = TRACK_DELAY2; high = TRACK_DELAY3; x = x - 2.0;
        end else begin
            low = TRACK_DELAY3; high = TRACK_DELAY4; x = x - 3.0;
        end
        return low + (high - low) * x;
    endfunction

    // one side's input as its sampling network holds it at the rising clock, for a slope in V/ns
    function automatic real tracked(input real v, input real slope);
        return v - track_delay(v - VCM) * slope;
    endfunction

    // charge sharing of a freshly refreshed bank with the main capacitors
    function automatic real bank_transfer(input real cm);
        return VCM + INJECTION + (cm - VCM - INJECTION) / (1.0 + CR_OVER_CC);
    endfunction

    // end the sample phase: hold the input, switch banks, start amplifying
    // The selects change only on the falling edge, so the code here is that of the whole cycle.
    always @(posedge clk) begin
        if (run) begin
            if ($isunknown(code))
                $display("jalcmx_model: unknown gain code %b at %0.1f ns", code, $realtime);
            share = feedback_share(code);
            target = static_output(tracked(vinp, slope_p) - tracked(vinn, slope_n), ended, code);
            start = vd;
            edge_time = $realtime;
            amplify = 1'b1;
            common = bank_transfer(common);
        end
    end

    // end the amplify phase: hold the output, switch banks
    always @(negedge clk) begin
        if (amplify) begin
            amplify = 1'b0;
            ended = vd;
            common = bank_transfer(common);
        end
    end

    // update the outputs, and the inputs' slopes over the last update interval
    always begin
        slope_p = (vinp - inp_last) / STEP;
        slope_n = (vinn - inn_last) / STEP;
        inp_last = vinp;
        inn_last = vinn;
        if (amplify)
            vd = response($realtime - edge_time - DELAY, start, target);
        else
            vd = HOLD_GAIN * ended + HOLD_FEED * ideal_gain(code) * (vinp - vinn) + HOLD_OFFSET;
        common = common + LEAKAGE * STEP;
        if (common < 0.0) common = 0.0;
        if (common > VDD) common = VDD;
        vocm = common;
        voutp = common + 0.5 * vd;
        voutn = common - 0.5 * vd;
        #(STEP);
    end

endmodule
