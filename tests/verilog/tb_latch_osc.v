// Testbench of the latch_osc behavioural model against its characterised figures.

`timescale 1ns/1fs

module tb_latch_osc;

    reg en = 1'b0;
    reg [4:0] trim = 5'd0;
    wire clk;
    wire iref;
`ifdef USE_POWER_PINS
    supply1 vdd;
    supply0 vss;
`endif

    latch_osc dut (
`ifdef USE_POWER_PINS
        .VDD(vdd),
        .VSS(vss),
`endif
        .IREF(iref),
        .EN(en),
        .TRIM(trim),
        .CLK(clk)
    );

    // FIGURES
    // Frequencies at tt come from the trim code run and the start-up time
    // from the sign-off run, as plusargs.
    real freq_c00_mhz;
    real freq_c15_mhz;
    real freq_c31_mhz;
    real startup_us;

    localparam real PERIOD_TOLERANCE = 0.005;
    localparam real SETTLED_TOLERANCE = 0.01;  // the start-up row's own bound
    localparam integer PERIODS = 4;

    integer checks = 0;
    integer failures = 0;

    task verdict;
        input ok;
        input string name;
        input string detail;
        begin
            checks = checks + 1;
            if (ok) begin
                $display("PASS %0s: %0s", name, detail);
            end else begin
                failures = failures + 1;
                $display("FAIL %0s: %0s", name, detail);
            end
        end
    endtask

    function real error_pct;
        input real measured;
        input real expected;
        error_pct = 100.0 * (measured - expected) / expected;
    endfunction

    function near;
        input real measured;
        input real expected;
        input real tolerance;
        near = (measured - expected <= tolerance * expected)
            && (expected - measured <= tolerance * expected);
    endfunction

    // CLK WHILE EN IS LOW
    // The bench moves EN on whole nanoseconds, so CLK is sampled half way
    // between them, clear of the edges.
    integer low_faults = 0;

    always @(posedge clk)
        if (en !== 1'b1)
            low_faults = low_faults + 1;

    initial begin
        #0.5;
        forever begin
            if (en === 1'b0 && clk !== 1'b0)
                low_faults = low_faults + 1;
            #1.0;
        end
    end

    // MEASUREMENTS
    real en_rise;
    real first_rise;

    task enable_at;
        input [4:0] code;
        begin
            en = 1'b0;
            #100;
            trim = code;
            #100;
            en = 1'b1;
            en_rise = $realtime;
            @(posedge clk);
            first_rise = $realtime;
        end
    endtask

    task mean_period;
        output real period;
        real from;
        begin
            @(posedge clk);
            from = $realtime;
            repeat (PERIODS) @(posedge clk);
            period = ($realtime - from) / PERIODS;
        end
    endtask

    task check_period;
        input string name;
        input real measured;
        input real freq_mhz;
        real expected;
        begin
            expected = 1000.0 / freq_mhz;
            verdict(near(measured, expected, PERIOD_TOLERANCE), name,
                $sformatf("%.4f ns against %.4f ns from the table (%+.3f%%)",
                    measured, expected, error_pct(measured, expected)));
        end
    endtask

    // CHECKS
    real period;
    real settled;
    real first_period;
    real previous;
    real mixed;
    real following;
    real change;

    initial begin
        if (!$value$plusargs("freq_c00_mhz=%f", freq_c00_mhz)
                || !$value$plusargs("freq_c15_mhz=%f", freq_c15_mhz)
                || !$value$plusargs("freq_c31_mhz=%f", freq_c31_mhz)
                || !$value$plusargs("startup_us=%f", startup_us)) begin
            $display("FAIL figures: give +freq_c00_mhz, +freq_c15_mhz, +freq_c31_mhz and +startup_us");
            $fatal(1, "tb_latch_osc: figures missing");
        end

        // Held low for 2 us while TRIM moves
        #700 trim = 5'd31;
        #700 trim = 5'd15;
        #600;

        // Start-up and settled period at code 0
        enable_at(5'd0);
        mean_period(period);
        check_period("period at code 0", period, freq_c00_mhz);

        // Start-up at code 15, where a settled period is the mean of the
        // fifth to eighth after the first rise
        enable_at(5'd15);
        @(posedge clk);
        first_period = $realtime - first_rise;
        repeat (3) @(posedge clk);
        mean_period(settled);
        verdict(first_rise - en_rise <= 1000.0 * startup_us * (1.0 + PERIOD_TOLERANCE)
                && near(first_period, settled, SETTLED_TOLERANCE),
            "first CLK period within the start-up time",
            $sformatf("first rise %.4f ns after EN against %.4f ns, first period %+.3f%% from settled",
                first_rise - en_rise, 1000.0 * startup_us, error_pct(first_period, settled)));
        check_period("period at code 15", settled, freq_c15_mhz);

        // Code 31
        enable_at(5'd31);
        mean_period(period);
        check_period("period at code 31", period, freq_c31_mhz);

        // EN falling while CLK is high
        @(posedge clk);
        #10 en = 1'b0;
        #0.5;
        verdict(clk === 1'b0, "CLK falls with EN", $sformatf("CLK %b 0.5 ns after EN fell", clk));

        // TRIM from 0 to 31 in the middle of a high half period. The period
        // across the change must lie between the two codes' periods, and
        // the next ones must be the new code's.
        enable_at(5'd0);
        mean_period(previous);
        @(posedge clk);
        change = $realtime;
        #30 trim = 5'd31;
        @(posedge clk);
        mixed = $realtime - change;
        mean_period(following);
        verdict(near(following, 1000.0 / freq_c31_mhz, PERIOD_TOLERANCE)
                && mixed <= previous * (1.0 + PERIOD_TOLERANCE)
                && mixed >= following * (1.0 - PERIOD_TOLERANCE),
            "TRIM change from 0 to 31 takes effect",
            $sformatf("periods %.4f, %.4f across the change, %.4f after (%+.3f%% from code 31)",
                previous, mixed, following, error_pct(following, 1000.0 / freq_c31_mhz)));

        // And back to 15 in a low half period
        @(posedge clk);
        change = $realtime;
        #70 trim = 5'd15;
        @(posedge clk);
        mixed = $realtime - change;
        mean_period(period);
        verdict(near(period, 1000.0 / freq_c15_mhz, PERIOD_TOLERANCE)
                && mixed >= following * (1.0 - PERIOD_TOLERANCE)
                && mixed <= period * (1.0 + PERIOD_TOLERANCE),
            "TRIM change from 31 to 15 takes effect",
            $sformatf("periods %.4f, %.4f across the change, %.4f after (%+.3f%% from code 15)",
                following, mixed, period, error_pct(period, 1000.0 / freq_c15_mhz)));

        en = 1'b0;
        #10;
        verdict(low_faults == 0, "CLK low while EN is low",
            $sformatf("%0d samples or rising edges with CLK not low, in 2.8 us with EN low", low_faults));
        $display("tb_latch_osc: %0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_latch_osc: %0d of %0d checks failed", failures, checks);
        $finish;
    end

    // A dead or stuck clock leaves a check waiting for an edge.
    initial begin
        #20000;
        $display("FAIL time-out: a check waited 20 us for CLK, after %0d checks", checks);
        $fatal(1, "tb_latch_osc: time-out");
    end

endmodule
