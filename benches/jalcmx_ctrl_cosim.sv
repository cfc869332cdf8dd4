// jalcmx control logic for d_cosim
`timescale 1ns/1ps

// ngspice hands the first node of each d_cosim vector to its leftmost bit
module jalcmx_ctrl_cosim (
    input  wire [0:3] in,   // CLK EN G0 G1
    output wire [0:9] out   // RUN READY GS1 GSH GF1 GR1 GF3 GR3 GF4 GR4
);

    jalcmx_ctrl logic_core (
        .CLK(in[0]), .EN(in[1]), .G({in[3], in[2]}),
        .RUN(out[0]), .READY(out[1]), .GS1(out[2]), .GSH(out[3]), .GF1(out[4]), .GR1(out[5]),
        .GF3(out[6]), .GR3(out[7]), .GF4(out[8]), .GR4(out[9])
    );

    // start in the running state where EN is high when the inputs first arrive
    // The stage's decks start from its steady state with EN high, where the flip-flops would
    // stay unknown until EN falls. A deck that starts with EN low resets them through EN.
    initial begin
        wait (^in !== 1'bx);
        if (in[1] === 1'b1) begin
            logic_core.enable_sync = 2'b11;
            logic_core.RUN = 1'b1;
            logic_core.settle_count = 6'd32;
            logic_core.gain_sample = {in[3], in[2]};
            {logic_core.GSH, logic_core.GF1, logic_core.GF3, logic_core.GF4} = 4'b0001;
        end
    end

endmodule
