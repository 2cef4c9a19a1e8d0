// Sequencer testbench
`timescale 1ns / 1ps

module tb_sequencer;

    localparam int BOOST_CYCLES = 10;
    localparam real HALF = 25.0;
    localparam int RANDOM_TRIALS = 20;

    localparam real OVERLOAD_CURRENT = 2.0e-3;

    logic CLK = 1'b0;
    logic EN;
    logic RSTB;
    wire  PGOOD;
    logic clock_running = 1'b1;
    wire  MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD;

    int seed = 1;
    int passed = 0;
    int failed = 0;

    sequencer #(.BOOST_CYCLES(BOOST_CYCLES)) dut (.*);

    // Close the loop through the pump model
    // The random-flop trials drive PGOOD themselves, because they start from states that the
    // model's VOUT could not have reached.
    real  vdd = 1.8;
    real  iout = 200.0e-6;
    real  vout;
    wire  model_pgood;
    logic forced_pgood = 1'b0;
    bit   forcing = 1'b0;

    boapump_model model (
        .VDD (vdd), .IOUT (iout), .MAIN, .MAINB, .HOLD, .VOUT (vout), .PGOOD (model_pgood)
    );

    assign PGOOD = forcing ? forced_pgood : model_pgood;

    // Run the 20 MHz clock
    always begin
        #(HALF);
        if (clock_running) CLK = ~CLK;
    end

    // Count the edges of every output
    int main_rises = 0, mainb_rises = 0, aux_rises = 0, auxb_rises = 0, auxd_rises = 0;
    int auxb_falls = 0;
    always @(posedge MAIN)  main_rises++;
    always @(posedge MAINB) mainb_rises++;
    always @(posedge AUX)   aux_rises++;
    always @(posedge AUXB)  auxb_rises++;
    always @(posedge AUXD)  auxd_rises++;
    always @(negedge AUXB)  auxb_falls++;

    task automatic check(input string label, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL at %0.1f ns: %s", $realtime, label);
        end
    endtask

    // Watch for unknown and overlapping outputs
    // Sample between clock edges so that zero-delay decode races are not counted.
    bit   watching = 1'b0;
    bit   scrambled = 1'b0;
    int   unknown_samples = 0, overlap_samples = 0, samples = 0;
    logic reset_seen = 1'b0;
    always begin
        #0.5;
        if (watching) begin
            samples++;
            if ((^{MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD}) === 1'bx) begin
                if (unknown_samples < 5)
                    $display("  unknown output at %0t ps: %b", $time,
                             {MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD});
                unknown_samples++;
            end
            if (!scrambled && ((MAIN && MAINB) || (AUX && AUXB && !AUXD) || (AUXD && !AUX) || ((AUX || AUXB) && !AUXEN)))
                overlap_samples++;
        end
        #0.5;
    end

    // Measure every pulse and flag any short one not ended by the reset
    realtime main_start, mainb_start, aux_start, auxb_start, auxd_start;
    int runts = 0, pulses = 0;

    task automatic pulse_end(input string name, input realtime start, input realtime width);
        pulses++;
        if ($realtime - start < width - 0.01 && EN && RSTB && !scrambled) begin
            runts++;
            $display("  runt on %s at %0t ps: %0.2f ns", name, $time, $realtime - start);
        end
    endtask

    always @(posedge MAIN)  main_start  = $realtime;
    always @(posedge MAINB) mainb_start = $realtime;
    always @(posedge AUX)   aux_start   = $realtime;
    always @(posedge AUXB)  auxb_start  = $realtime;
    always @(posedge AUXD)  auxd_start  = $realtime;
    always @(negedge MAIN)  if (watching) pulse_end("MAIN", main_start, HALF);
    always @(negedge MAINB) if (watching) pulse_end("MAINB", mainb_start, HALF);
    always @(negedge AUX)   if (watching) pulse_end("AUX", aux_start, 3 * HALF);
    always @(negedge AUXB)  if (watching) pulse_end("AUXB", auxb_start, 2 * HALF);
    always @(negedge AUXD)  if (watching) pulse_end("AUXD", auxd_start, 2 * HALF);

    // Check that every aux burst ends with a whole period
    // Count on the sampled outputs, since AUXEN and AUX rise in the same step.
    logic sampled_aux = 1'b0, sampled_auxb = 1'b0, sampled_auxd = 1'b0, sampled_auxen = 1'b0;
    int   burst_aux = 0, burst_auxb = 0, burst_auxd = 0, bursts = 0, broken_bursts = 0;
    always begin
        #0.5;
        if (!sampled_auxen && AUXEN === 1'b1) begin
            burst_aux  = 0;
            burst_auxb = 0;
            burst_auxd = 0;
        end
        burst_aux  += (!sampled_aux && AUX === 1'b1);
        burst_auxb += (!sampled_auxb && AUXB === 1'b1);
        burst_auxd += (!sampled_auxd && AUXD === 1'b1);
        if (sampled_auxen && AUXEN === 1'b0 && watching && EN && RSTB && !scrambled) begin
            bursts++;
            if (burst_aux != burst_auxb || burst_aux != burst_auxd) begin
                broken_bursts++;
                $display("  aux burst ending at %0.1f ns has %0d AUX, %0d AUXB, %0d AUXD pulses",
                         $realtime, burst_aux, burst_auxb, burst_auxd);
            end
        end
        {sampled_aux, sampled_auxb, sampled_auxd, sampled_auxen} = {AUX, AUXB, AUXD, AUXEN};
        #0.5;
    end

    // Check that every output is low
    task automatic expect_rest(input string label);
        check($sformatf("%s: every output low, not %b", label,
                        {MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD}),
              {MAIN, MAINB, AUX, AUXB, AUXD, AUXEN, BLOCK, HOLD} === 8'b0);
    endtask

    // Count output edges over a window
    task automatic activity(input realtime length, output int main_edges, output int aux_edges);
        int main_before, aux_before;
        main_before = main_rises + mainb_rises;
        aux_before  = aux_rises + auxb_rises + auxd_rises;
        #(length);
        main_edges = main_rises + mainb_rises - main_before;
        aux_edges  = aux_rises + auxb_rises + auxd_rises - aux_before;
    endtask

    // Follow a wake from rest through boost into ramp or run
    task automatic check_wake(input string label);
        realtime start;
        int      aux_periods_before, main_before, main_edges, aux_edges;
        start = $realtime;
        main_before = main_rises + mainb_rises;
        aux_periods_before = auxb_falls;

        wait (HOLD === 1'b1);
        #0.1;
        check({label, ": boost within three clock cycles"}, $realtime - start <= 6 * HALF + 1);
        check({label, ": BLOCK with HOLD"}, BLOCK === 1'b1);
        check({label, ": aux clocks start with boost"}, AUX === 1'b1 && AUXEN === 1'b1);

        wait (HOLD === 1'b0);
        #0.1;
        check({label, ": no main edge in boost"}, main_rises + mainb_rises == main_before);
        check({label, ": BLOCK held into ramp"}, BLOCK === 1'b1);

        wait (MAIN === 1'b1 || MAINB === 1'b1);
        check($sformatf("%s: %0d aux periods before the first main edge", label,
                        auxb_falls - aux_periods_before),
              auxb_falls - aux_periods_before == BOOST_CYCLES);

        activity(20 * HALF, main_edges, aux_edges);
        check({label, ": main clock runs"}, main_edges >= 9);
    endtask

    // Wait for the model's PGOOD, with a bound
    task automatic wait_pgood(input string label, input logic level, input realtime limit);
        realtime start;
        start = $realtime;
        fork
            wait (PGOOD === level);
            #(limit);
        join_any
        disable fork;
        check($sformatf("%s: PGOOD %b after %0.0f ns, within %0.0f ns", label, level,
                        $realtime - start, limit),
              PGOOD === level);
    endtask

    // Check that HOLD keeps VOUT at VDD until the main clock starts
    task automatic check_hold(input string label);
        wait (HOLD === 1'b1);
        #10;
        check($sformatf("%s: HOLD returns VOUT to VDD, %0.3f V", label, vout),
              vout > vdd - 0.01 && vout < vdd + 0.01);
    endtask

    // Run the walk
    initial begin
        int      main_edges, aux_edges;
        real     settled, level_before;
        realtime enabled;

        $display("reset from unknown flops with EN high");
        EN = 1'b1;
        #1 RSTB = 1'b0;
        watching = 1'b1;
        #1 expect_rest("RSTB low");
        activity(10 * HALF, main_edges, aux_edges);
        check("no clock edge while RSTB is low", main_edges == 0 && aux_edges == 0);
        check("no unknown output after reset", unknown_samples == 0);

        $display("rest with EN low");
        EN = 1'b0;
        #(3 * HALF + 7) RSTB = 1'b1;
        activity(10 * HALF, main_edges, aux_edges);
        check("no clock edge while EN is low", main_edges == 0 && aux_edges == 0);
        expect_rest("EN low");
        check("PGOOD low in rest", PGOOD === 1'b0);

        $display("enable at 200 uA");
        #3 EN = 1'b1;
        enabled = $realtime;
        fork
            check_wake("first wake");
            check_hold("first wake");
        join
        check("ramp keeps HOLD low", HOLD === 1'b0 && BLOCK === 1'b1);
        check("aux clocks run in ramp", PGOOD === 1'b1 || AUXEN === 1'b1);

        $display("ramp to power good");
        wait_pgood("ramp", 1'b1, 3000);
        #(1500);
        settled = vout;
        #(2000);
        check($sformatf("VOUT settled at %0.3f V", vout), vout > 2.75 && vout - settled < 0.02 && settled - vout < 0.02);
        check("run keeps BLOCK", BLOCK === 1'b1 && HOLD === 1'b0);
        activity(64 * HALF, main_edges, aux_edges);
        check($sformatf("run refreshes VBULK with 2 of 16 aux periods, %0d aux edges", aux_edges),
              main_edges >= 63 && aux_edges == 6);

        $display("overload at %0.1f mA", OVERLOAD_CURRENT * 1.0e3);
        iout = OVERLOAD_CURRENT;
        wait_pgood("overload", 1'b0, 2000);
        #(8 * HALF + 1);
        check("overload keeps BLOCK", BLOCK === 1'b1 && HOLD === 1'b0);
        activity(20 * HALF, main_edges, aux_edges);
        check("overload runs both clocks", main_edges >= 19 && aux_edges >= 12 && AUXEN === 1'b1);

        $display("load back to 200 uA");
        iout = 200.0e-6;
        wait_pgood("recovery", 1'b1, 3000);
        #(12 * HALF + 1);
        activity(64 * HALF, main_edges, aux_edges);
        check($sformatf("back to run, %0d aux edges", aux_edges),
              BLOCK === 1'b1 && main_edges >= 63 && aux_edges == 6);

        $display("RSTB low for 300 ns in run");
        #7 RSTB = 1'b0;
        #0.1 expect_rest("RSTB low in run");
        activity(290, main_edges, aux_edges);
        check("no clock edge while RSTB is low", main_edges == 0 && aux_edges == 0);
        RSTB = 1'b1;
        fork
            check_wake("wake after RSTB");
            check_hold("wake after RSTB");
        join
        wait_pgood("wake after RSTB", 1'b1, 3000);
        #(8 * HALF);
        check("run again with PGOOD high", BLOCK === 1'b1 && HOLD === 1'b0);

        $display("clock stopped high in run");
        wait (CLK === 1'b1);
        #5 clock_running = 1'b0;
        level_before = vout;
        #100 RSTB = 1'b0;
        #0.1 expect_rest("RSTB low with the clock stopped");
        #500;
        check($sformatf("VOUT droops with the load in the pause, %0.3f V to %0.3f V", level_before, vout),
              vout < level_before - 0.5);
        clock_running = 1'b1;
        #200 RSTB = 1'b1;
        fork
            check_wake("wake after the clock pause");
            check_hold("wake after the clock pause");
        join
        wait_pgood("wake after the clock pause", 1'b1, 3000);

        $display("disable");
        #9 EN = 1'b0;
        #0.1 expect_rest("EN low in run");
        level_before = vout;
        activity(20 * HALF, main_edges, aux_edges);
        check("no clock edge after disable", main_edges == 0 && aux_edges == 0);
        check($sformatf("VOUT decays after disable, %0.3f V to %0.3f V", level_before, vout), vout < level_before);
        wait_pgood("disable", 1'b0, 2000);

        $display("re-enable");
        #(1000) EN = 1'b1;
        enabled = $realtime;
        fork
            check_wake("re-enable");
            check_hold("re-enable");
        join
        wait_pgood("re-enable", 1'b1, 3000);
        check($sformatf("re-enable reaches power good in %0.2f us", ($realtime - enabled) / 1000.0),
              $realtime - enabled < 3000);

        $display("reset from random flops, %0d trials", RANDOM_TRIALS);
        forcing = 1'b1;
        seed = $urandom(seed);
        for (int trial = 0; trial < RANDOM_TRIALS; trial++) begin
            EN = 1'b1;
            RSTB = 1'b1;
            forced_pgood = $urandom & 1;
            #($urandom % 50 + 0.3);
            // Keep the synchroniser output high, because a low one holds every
            // other flop in reset in silicon, which an edge-triggered model misses.
            scrambled = 1'b1;
            dut.enable_sync        = {1'b1, 1'($urandom)};
            dut.pgood_sync         = $urandom;
            dut.state              = dut.state.first();
            repeat ($urandom % 4) dut.state = dut.state.next();
            dut.count              = $urandom;
            dut.BLOCK              = $urandom;
            dut.HOLD               = $urandom;
            dut.main_low_enable   = $urandom;
            dut.main_high_enable   = $urandom;
            dut.aux_first_half     = $urandom;
            dut.aux_second_half    = $urandom;
            dut.aux_shifted_first  = $urandom;
            dut.aux_shifted_second = $urandom;
            #($urandom % 200 + 1) RSTB = 1'b0;
            #0.1 expect_rest($sformatf("trial %0d reset", trial));
            scrambled = 1'b0;
            #($urandom % 300 + 50) RSTB = 1'b1;
            forced_pgood = 1'b0;
            check_wake($sformatf("trial %0d wake", trial));
        end

        $display("monitors");
        check($sformatf("no unknown output in %0d samples", samples), unknown_samples == 0);
        check("no overlap of MAIN and MAINB, AUX and AUXB outside AUXD, AUXD outside AUX, AUXEN gaps", overlap_samples == 0);
        check($sformatf("no runt in %0d pulses", pulses), runts == 0);
        check($sformatf("every one of %0d aux bursts ends with a whole period", bursts),
              bursts > 0 && broken_bursts == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #400000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $display("failures = %0d", failed + 1);
        $finish;
    end

endmodule
