// jalcmx control logic reset test

`timescale 1ns/1ps

module jalcmx_logic_reset_tb;

    localparam int OUTPUTS = 10;

    logic clk = 1'b1;
    logic en = 1'bx;
    logic [1:0] gain = 2'bxx;
    logic run, ready, gs1, gsh, gf1, gr1, gf3, gr3, gf4, gr4;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown_seen = '0;
    string names[OUTPUTS] = '{"GR4", "GF4", "GR3", "GF3", "GR1", "GF1", "GSH", "GS1", "READY", "RUN"};
    int unknown;

    // G stays unknown throughout, so that no output owes its reset value to G
    jalcmx_ctrl ctrl (.CLK(clk), .EN(en), .G(gain), .RUN(run), .READY(ready),
                      .GS1(gs1), .GSH(gsh), .GF1(gf1), .GR1(gr1), .GF3(gf3), .GR3(gr3), .GF4(gf4), .GR4(gr4));

    assign outputs = {run, ready, gs1, gsh, gf1, gr1, gf3, gr3, gf4, gr4};

    // 10 MHz clock from the middle of an amplify phase
    always begin
        #25 clk = 1'b0;
        #50 clk = 1'b1;
        #25;
    end

    // flag every unknown output from just after the first falling edge on
    always @(negedge clk) begin
        #1;
        unknown_seen = unknown_seen | flag_unknown(outputs);
    end

    always @(outputs)
        if ($realtime > 25.0)
            unknown_seen = unknown_seen | flag_unknown(outputs);

    // one bit for each output that is not 0 or 1
    function automatic logic [OUTPUTS-1:0] flag_unknown(input logic [OUTPUTS-1:0] values);
        logic [OUTPUTS-1:0] flags;
        for (int i = 0; i < OUTPUTS; i++)
            flags[i] = $isunknown(values[i]);
        return flags;
    endfunction

    // drive EN low before the first falling edge and hold it for four cycles
    initial begin
        #10 en = 1'b0;
        #420;
        unknown = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown_seen[i]) begin
                unknown++;
                $display("logic_reset: %s was unknown after the first falling edge", names[i]);
            end
        $display("logic_reset: RUN %b, READY %b, GS1 GSH GF1 GR1 GF3 GR3 GF4 GR4 %b%b%b%b%b%b%b%b after four falling edges with EN low",
                 run, ready, gs1, gsh, gf1, gr1, gf3, gr3, gf4, gr4);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
