// jalcmx control logic

module jalcmx_ctrl (
    input  logic CLK,
    input  logic EN,
    output logic RUN,
    output logic READY
);

    logic [1:0] enable_sync;
    logic [5:0] settle_count;
    logic run_clear;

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

endmodule
