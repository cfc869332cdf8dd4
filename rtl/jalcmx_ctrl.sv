// jalcmx control logic

module jalcmx_ctrl (
    input  logic CLK,
    input  logic EN,
    output logic RUN,
    output logic READY
);

    logic [1:0] enable_sync;
    logic [5:0] settle_count;

    // synchronise EN on the falling edge
    // The clock generator only accepts RUN changes while CLK is low.
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            enable_sync <= '0;
            RUN <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], EN};
            RUN <= enable_sync[1];
        end
    end

    // count 32 cycles of RUN, then hold
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN)
            settle_count <= '0;
        else if (RUN && !settle_count[5])
            settle_count <= settle_count + 6'd1;
    end

    assign READY = settle_count[5];

endmodule
