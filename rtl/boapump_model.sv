// Pump real-number model
`timescale 1ns / 1ps

module boapump_model #(
    parameter real FREQUENCY       = 20.0e6,
    parameter real GAIN            = 0.92,
    parameter real ROUT            = 1.5e3,
    parameter real RIPPLE_ZERO     = 0.0,
    parameter real RIPPLE_SLOPE    = 125.0,
    parameter real RAMP_FACTOR     = 0.83,
    parameter real STROKE_CHARGE   = 12.0e-12,
    parameter real HOLD_RESISTANCE = 0.0,
    parameter real TRIP_RISE       = 2.60,
    parameter real TRIP_FALL       = 2.50,
    parameter real COUT            = 100.0e-12,
    parameter real VCLAMP          = 0.3
) (
    input  real  VDD,
    input  real  IOUT,
    input  logic MAIN,
    input  logic MAINB,
    input  logic HOLD,
    output real  VOUT,
    output logic PGOOD
);

    localparam real HALF_PERIOD = 0.5 / FREQUENCY;
    localparam real STEP        = 1.0e-9;

    real     level = 0.0;
    real     ripple;
    real     final_level;
    real     held_level;
    real     largest_rise;
    real     rise;
    real     phase;
    realtime last_stroke = -1.0e9;
    real     since;

    // Settled output: VOUT = GAIN x 2VDD - IOUT x ROUT
    assign final_level = GAIN * 2.0 * VDD - IOUT * ROUT;

    // Ripple at the load current
    assign ripple = RIPPLE_ZERO + RIPPLE_SLOPE * IOUT;

    // Largest rise of one stroke: STROKE_CHARGE less the load's charge of a half-period, on COUT
    assign largest_rise = (STROKE_CHARGE - IOUT * HALF_PERIOD) / COUT;

    // Discharge COUT with the load over a gap in the strokes
    function automatic real drooped(input real start, input real gap);
        real value;
        value = start;
        if (gap > HALF_PERIOD) value = start - IOUT * (gap - HALF_PERIOD) / COUT;
        return (value < VCLAMP) ? VCLAMP : value;
    endfunction

    // Step the mean toward its settled level on each stroke
    // Every rising edge of MAIN or MAINB moves one flying capacitor's charge. Near the settled level
    // it leaves RAMP_FACTOR of the error. Far below it the stroke runs out of charge first, so the
    // mean rises by largest_rise at most.
    always @(posedge MAIN or posedge MAINB) begin
        if (!HOLD) begin
            level = drooped(level, ($realtime - last_stroke) * 1.0e-9);
            rise = (final_level - level) * (1.0 - RAMP_FACTOR);
            if (rise > largest_rise) rise = largest_rise;
            level = level + rise;
            if (level < VCLAMP) level = VCLAMP;
        end
        last_stroke = $realtime;
    end

    // Return VOUT to VDD through the hold switch, which drops IOUT x HOLD_RESISTANCE
    assign held_level = VDD - IOUT * HOLD_RESISTANCE;
    always @(HOLD or held_level) if (HOLD) level = held_level;

    // Form VOUT as the mean with a sawtooth ripple, or its droop once the strokes stop
    // VOUT changes half-way between nanoseconds, so that it never shares a time step with a clock
    // edge or a stroke. The sawtooth spans the updates of one half-period, half a step from each end.
    always begin
        #(0.5e9 * STEP);
        since = ($realtime - last_stroke) * 1.0e-9;
        if (HOLD) begin
            // The hold switch refreshes COUT, so a droop after its release starts from the release
            // and not from the last stroke before the hold.
            VOUT = held_level;
            last_stroke = $realtime - HALF_PERIOD * 1.0e9;
        end else if (since <= HALF_PERIOD) begin
            phase = (since - 0.5 * STEP) / (HALF_PERIOD - STEP);
            if (phase < 0.0) phase = 0.0;
            if (phase > 1.0) phase = 1.0;
            VOUT = level + ripple * (0.5 - phase);
        end else begin
            level = drooped(level, since);
            last_stroke = $realtime - HALF_PERIOD * 1.0e9;
            VOUT = level - 0.5 * ripple;
        end
        if (VOUT < VCLAMP) VOUT = VCLAMP;
        #(0.5e9 * STEP);
    end

    // Compare against the trip with its hysteresis
    initial PGOOD = 1'b0;
    always @(VOUT) begin
        if (VOUT >= TRIP_RISE) PGOOD = 1'b1;
        else if (VOUT <= TRIP_FALL) PGOOD = 1'b0;
    end

endmodule
