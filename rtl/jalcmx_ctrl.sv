// jalcmx control logic

module jalcmx_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic [1:0] G,      // gain 2^G, asynchronous
    output logic       RUN,
    output logic       READY,
    // static group and Miller selects of the gain bank, for jalcmx_gdrv
    output logic       GS1,    // groups 1 to 3 sample the input (every gain but 1)
    output logic       GSH,    // groups 1 to 3 stay shorted across the pair (gain 1)
    output logic       GF1,    // group 1 flips onto the output (gain 8)
    output logic       GR1,    // group 1 shorts across the pair in amplify; Miller segment B on
    output logic       GF3,    // group 3 flips (gain 4)
    output logic       GR3,    // group 3 shorts in amplify
    output logic       GF4,    // group 4 flips (gains 1 and 2); Miller segment C on
    output logic       GR4     // group 4 shorts in amplify (gains 4 and 8)
);

    logic [1:0] enable_sync;
    logic [5:0] settle_count;
    logic run_clear;
    logic [1:0] gain_sample;

    // synchronise EN on the falling edge
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    // clear RUN only while CLK is low
    // The clock generator gates CLK with RUN, so RUN falling while CLK is high would cut the
    // amplify phase short. EN falling in the amplify phase therefore clears RUN at the next
    // falling edge, and at once while CLK is low.
    assign run_clear = !EN && !CLK;

    always_ff @(negedge CLK or posedge run_clear) begin
        if (run_clear)
            RUN <= 1'b0;
        else
            RUN <= enable_sync[1];
    end

    // count 32 cycles of RUN, then hold
    // RUN can still be high for the first falling edge after EN returns, which must not count.
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN)
            settle_count <= '0;
        else if (RUN && enable_sync[1] && !settle_count[5])
            settle_count <= settle_count + 6'd1;
    end

    assign READY = settle_count[5];

    // pass G through two flip-flops: the first samples it, the second holds its decoded selects
    // Both stages take the falling edge that starts a sample phase, so a code never changes
    // inside a phase, and the selects leave flip-flops as static levels with no decoding glitch.
    // While EN is low the selects rest at gain 2; after EN rises, the second falling edge applies
    // G, one edge before RUN rises. A change of G that meets a falling edge can apply, for one
    // cycle, a code that mixes the bits of the old and the new code (0 or 3 between 1 and 2).
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            gain_sample <= 2'd1;
            {GSH, GF1, GF3, GF4} <= 4'b0001;
        end else begin
            gain_sample <= G;
            GSH <= gain_sample == 2'd0;
            GF1 <= gain_sample == 2'd3;
            GF3 <= gain_sample == 2'd2;
            GF4 <= (gain_sample <= 2'd1);
        end
    end

    // complements for the drivers' short and sample terms
    assign GS1 = !GSH;
    assign GR1 = !GF1;
    assign GR3 = !GF3;
    assign GR4 = !GF4;

endmodule
