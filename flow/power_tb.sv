// Routed sequencer in run
`timescale 1ns / 1ps

module power_tb;

    localparam real HALF = 25.0;

    // The window is four refresh periods of 32 clocks in run, so every toggle rate is exact.
    localparam real WINDOW_START = 3200.0;
    localparam real WINDOW = 6400.0;

    logic CLK = 1'b0;
    logic EN = 1'b0;
    logic RSTB = 1'b0;
    logic PGOOD = 1'b0;
    wire  MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD;

    sequencer dut (.*);

    // Run the 20 MHz clock
    always #(HALF) CLK = ~CLK;

    // Enable, end the boost on power good, and record the window in run
    initial begin
        #(100.0) EN = 1'b1;
        RSTB = 1'b1;
        #(1400.0) PGOOD = 1'b1;
        #(WINDOW_START - 1500.0);
        $display("power_tb: recording %0.1f ns of run from %0.1f ns", WINDOW, $realtime);
        $dumpfile("power.vcd");
        $dumpvars(0, dut);
        #(WINDOW + 0.001);
        $dumpflush;
        $finish;
    end

endmodule
