// Power-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int BOOST_CYCLES = 10
) (
    input  logic CLK,
    input  logic EN,
    input  logic RSTB,
    input  logic PGOOD,
    output logic MAIN,
    output logic MAINB,
    output logic AUX,
    output logic AUXB,
    output logic AUXD,
    output logic AUXEN,
    output logic BLOCK,
    output logic HOLD
);

    localparam int COUNT_LAST = 2 * BOOST_CYCLES - 1;
    localparam int COUNT_BITS = $clog2(COUNT_LAST + 1);

    // In run the booster refreshes VBULK for two aux periods out of every 2^(COUNT_BITS - 1).
    localparam int REFRESH_BITS = COUNT_BITS - 2;

    // Rest is the reset itself, so the state flops reset straight into boost.
    // This saves the wake one clock cycle after the synchroniser.
    typedef enum logic [1:0] {
        BOOST    = 2'd0,
        RAMP     = 2'd1,
        RUN      = 2'd2,
        OVERLOAD = 2'd3
    } state_t;

    logic       enable_async_n;
    logic [1:0] enable_sync;
    logic       reset_n;
    logic [1:0] pgood_sync;
    logic       pgood;

    state_t                state;
    state_t                state_next;
    logic [COUNT_BITS-1:0] count;

    logic main_run;
    logic aux_run;
    logic main_high_enable;
    logic main_low_enable;
    logic aux_first_half;
    logic aux_second_half;
    logic aux_shifted_first;
    logic aux_shifted_second;

    // Synchronise the enable release
    assign enable_async_n = EN & RSTB;

    always_ff @(posedge CLK or negedge enable_async_n) begin
        if (!enable_async_n) enable_sync <= 2'b00;
        else                 enable_sync <= {enable_sync[0], 1'b1};
    end

    assign reset_n = enable_sync[1];

    // Synchronise power good
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) pgood_sync <= 2'b00;
        else          pgood_sync <= {pgood_sync[0], PGOOD};
    end

    assign pgood = pgood_sync[1];

    // Choose the next state
    always_comb begin
        state_next = state;
        case (state)
            BOOST:    if (count == COUNT_BITS'(COUNT_LAST)) state_next = RAMP;
            RAMP:     if (pgood) state_next = RUN;
            RUN:      if (!pgood) state_next = OVERLOAD;
            OVERLOAD: if (pgood) state_next = RUN;
        endcase
    end

    // Advance the state and the boost count
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= BOOST;
            count <= '0;
        end else begin
            state <= state_next;
            if (state == BOOST || state == RUN) count <= count + 1'b1;
        end
    end

    // Register the analog requests
    // Blocking stays on in every state but rest, so VBULK is the booster's alone and never
    // follows BL or BR down under a heavy load.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            BLOCK <= 1'b0;
            HOLD  <= 1'b0;
        end else begin
            BLOCK <= 1'b1;
            HOLD  <= (state_next == BOOST);
        end
    end

    assign main_run = (state != BOOST);
    assign aux_run  = (state != RUN) || (count[COUNT_BITS-1 -: REFRESH_BITS] == '0);

    // Gate the main clock
    // The enable of the high phase changes only at a falling edge and that of
    // the low phase only at a rising edge, so neither gate can cut a pulse.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) main_low_enable <= 1'b0;
        else          main_low_enable <= main_run;
    end

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) main_high_enable <= 1'b0;
        else          main_high_enable <= main_low_enable;
    end

    assign MAIN  = CLK & main_high_enable;
    assign MAINB = ~CLK & main_low_enable;

    // Divide the aux clock from both edges
    // The rising-edge pair toggles and stops only after a whole period, and
    // the falling-edge pair repeats it half a cycle later. The four flops step
    // through a Gray sequence, so every decode below sees one input change.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            aux_first_half  <= 1'b0;
            aux_second_half <= 1'b0;
        end else begin
            aux_first_half  <= aux_run & ~aux_first_half;
            aux_second_half <= aux_first_half;
        end
    end

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            aux_shifted_first  <= 1'b0;
            aux_shifted_second <= 1'b0;
        end else begin
            aux_shifted_first  <= aux_first_half;
            aux_shifted_second <= aux_second_half;
        end
    end

    // Decode the aux phases
    // AUX spans the first three quarters of each aux period, AUXD the second and third, and AUXB the
    // last two, so that AUXB rises while AUXD still holds CD's plate high.
    assign AUX   = aux_first_half | aux_shifted_first;
    assign AUXD  = aux_shifted_first;
    assign AUXB  = aux_second_half;

    // AUXEN spans each burst, from the first AUX edge to half a cycle after the last AUXB
    assign AUXEN = aux_first_half | aux_second_half | aux_shifted_first | aux_shifted_second;

endmodule

`ifdef COSIM

// Co-simulation top
// An adc_bridge reports an input between its two thresholds as unknown, and
// 0 to x to 1 would count as two rising edges. Hold the last known level
// instead, which gives the bridge pair the hysteresis of a Schmitt input.
module sequencer_cosim (
    input  logic CLK,
    input  logic EN,
    input  logic RSTB,
    input  logic PGOOD,
    output logic MAIN,
    output logic MAINB,
    output logic AUX,
    output logic AUXB,
    output logic AUXD,
    output logic AUXEN,
    output logic BLOCK,
    output logic HOLD
);

    logic clk_level;
    logic en_level;
    logic rstb_level;
    logic pgood_level;

    // Latch from time zero, because the inputs are set before any process waits
    always_latch if (!$isunknown(CLK))   clk_level   = CLK;
    always_latch if (!$isunknown(EN))    en_level    = EN;
    always_latch if (!$isunknown(RSTB))  rstb_level  = RSTB;
    always_latch if (!$isunknown(PGOOD)) pgood_level = PGOOD;

    sequencer logic_core (
        .CLK   (clk_level),
        .EN    (en_level),
        .RSTB  (rstb_level),
        .PGOOD (pgood_level),
        .MAIN, .MAINB, .AUX, .AUXB, .AUXD, .AUXEN, .BLOCK, .HOLD
    );

endmodule

`endif
