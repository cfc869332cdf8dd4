// jalcmx control logic reset test

`timescale 1ns/1ps

module jalcmx_logic_reset_tb;

    logic clk = 1'b1;
    logic en = 1'bx;
    logic run, ready;
    logic run_unknown = 1'b0;
    logic ready_unknown = 1'b0;
    int unknown;

    jalcmx_ctrl ctrl (.CLK(clk), .EN(en), .RUN(run), .READY(ready));

    // 10 MHz clock from the middle of an amplify phase
    always begin
        #25 clk = 1'b0;
        #50 clk = 1'b1;
        #25;
    end

    // flag every unknown output from just after the first falling edge on
    always @(negedge clk) begin
        #1;
        if ($isunknown(run))
            run_unknown = 1'b1;
        if ($isunknown(ready))
            ready_unknown = 1'b1;
    end

    always @(run)
        if ($realtime > 25.0 && $isunknown(run))
            run_unknown = 1'b1;

    always @(ready)
        if ($realtime > 25.0 && $isunknown(ready))
            ready_unknown = 1'b1;

    // drive EN low before the first falling edge and hold it for four cycles
    initial begin
        #10 en = 1'b0;
        #420;
        unknown = run_unknown + ready_unknown;
        $display("logic_reset: RUN %b, READY %b after four falling edges with EN low", run, ready);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
