// Model agreement bench
`timescale 1ns / 1ps

module tb_model #(
    parameter real VDD_LEVEL       = 1.8,
    parameter real LOAD            = 200.0e-6,
    parameter real GAIN            = 0.92,
    parameter real ROUT            = 1.5e3,
    parameter real RIPPLE_ZERO     = 0.0,
    parameter real RIPPLE_SLOPE    = 125.0,
    parameter real RAMP_FACTOR     = 0.83,
    parameter real STROKE_CHARGE   = 12.0e-12,
    parameter real HOLD_RESISTANCE = 0.0,
    parameter real COUT            = 100.0e-12,
    parameter real TRIP_RISE       = 2.60,
    parameter real TRIP_FALL       = 2.50,
    parameter real STOP_NS         = 5000.0
);

    logic CLK = 1'b0;
    logic EN = 1'b0;
    logic RSTB = 1'b0;
    wire  PGOOD;
    wire  MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD;

    real vdd = VDD_LEVEL;
    real iout = LOAD;
    real vout;

    integer samples;
    string  path;

    sequencer dut (.*);

    boapump_model #(
        .GAIN (GAIN), .ROUT (ROUT), .RIPPLE_ZERO (RIPPLE_ZERO), .RIPPLE_SLOPE (RIPPLE_SLOPE),
        .RAMP_FACTOR (RAMP_FACTOR), .STROKE_CHARGE (STROKE_CHARGE), .HOLD_RESISTANCE (HOLD_RESISTANCE),
        .COUT (COUT), .TRIP_RISE (TRIP_RISE), .TRIP_FALL (TRIP_FALL)
    ) model (
        .VDD (vdd), .IOUT (iout), .MAIN, .MAINB, .HOLD, .VOUT (vout), .PGOOD
    );

    // Run the 20 MHz clock as the whole-circuit bench does, first edge at 10 ns
    initial begin
        #10;
        forever begin
            CLK = 1'b1;
            #25;
            CLK = 1'b0;
            #25;
        end
    end

    // Release the reset before the enable, as the supervisor does after the supply ramp
    initial begin
        #500 RSTB = 1'b1;
        #501 EN = 1'b1;
    end

    // Write VOUT every nanosecond, in seconds and volts
    // The model changes VOUT half-way between nanoseconds, so no sample races an update.
    initial begin
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples= file given");
        samples = $fopen(path, "w");
        if (samples == 0) $fatal(1, "can't open %s", path);
        #1;
        while ($realtime <= STOP_NS) begin
            $fwrite(samples, "%.4e %.6f %0d\n", $realtime * 1.0e-9, vout, PGOOD === 1'b1);
            #1;
        end
        $fclose(samples);
        $display("tb_model: wrote %0d ns of VOUT to %s", STOP_NS, path);
        $finish;
    end

endmodule
