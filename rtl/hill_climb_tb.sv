// ---------------------------------------------------------------------------
// hill_climb_tb.sv   search logic against a behavioural comparator
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hill_climb_tb;

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    localparam real DET_DELAY_NS = 3.0;
    localparam real TRIM_UNIT_MV = 0.5;
    localparam int  MID_TRIM     = 32;
    localparam int  MID_CODE     = 8;
    localparam int  MAX_STEPS    = 6;
    localparam int  MAX_SAMPLES  = 6;
    localparam int  MAX_MOVE     = 5;
    localparam int  RUN_CYCLES   = 300;
    localparam int  ABORT_CYCLES = 4;
    localparam int  HOLD_CYCLES  = 20;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       rf_on;
    logic       better;
    logic [3:0] code;
    logic [5:0] trim;
    logic       track_best;
    logic       track_now;
    logic       strobe;
    logic       done;

    hill_climb #(
        .TRIM_BITS (6)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .rf_on      (rf_on),
        .better     (better),
        .code       (code),
        .trim       (trim),
        .track_best (track_best),
        .track_now  (track_now),
        .strobe     (strobe),
        .done       (done)
    );

    always #5 clk = ~clk;

    // -----------------------------------------------------------------------
    // Detector and holds
    // -----------------------------------------------------------------------

    // det follows the code a few nanoseconds late, as the amplifier and
    // detector do, so the best hold keeps the level of the code it copied
    // when the code moves on the edge that ends the copy.
    real curve [0:15];
    real det;
    int  det_code;
    real now_hold;
    int  now_code;
    real best_hold;
    int  best_code;

    always @(code) begin
        det      <= #(DET_DELAY_NS) curve[code];
        det_code <= #(DET_DELAY_NS) code;
    end

    always @(track_now or det or det_code) begin
        if (track_now) begin
            now_hold = det;
            now_code = det_code;
        end
    end

    always @(track_best or det or det_code) begin
        if (track_best) begin
            best_hold = det;
            best_code = det_code;
        end
    end

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------

    // A set trim bit adds width on the best side. Equal holds are called
    // better when the offset left after the trim favours the now side.
    real offset_mv;
    bit  flip_first;
    bit  climbing;
    int  self_compares;
    int  stale_holds;

    function automatic bit decide();
        real margin;
        margin = now_hold - best_hold + offset_mv - (int'(trim) - MID_TRIM) * TRIM_UNIT_MV;
        return margin > 0.0;
    endfunction

    always @(posedge strobe) begin
        bit decision;

        decision = decide();

        // The first strobe of each vote answers wrong in the three-strobe
        // cases, so every vote runs to its third strobe.
        if (flip_first && dut.strobes == 2'd0) decision = !decision;
        better <= #1 decision;

        if (climbing) begin
            if (now_code == best_code) self_compares++;
            if (now_hold != curve[now_code] || best_hold != curve[best_code]) stale_holds++;
        end
    end

    // -----------------------------------------------------------------------
    // Monitor
    // -----------------------------------------------------------------------

    int  unknown_total;
    int  unknown_outputs;
    bit  watching;
    int  steps;
    int  samples;
    int  done_rises;
    int  wide_moves;
    int  late_moves;
    int  best_rises;
    int  last_code;
    bit  last_done;
    real go_ns;
    real done_ns;

    // Outputs are checked for X and Z a nanosecond after every clk edge,
    // from the first reset on. The test is a reduction, because $isunknown
    // in Icarus 13 flags some known vectors read through ports.
    always @(clk) begin
        #1;
        if (rst_n !== 1'bx && ^{code, trim, track_best, track_now, strobe, done} === 1'bx) begin
            unknown_total++;
            unknown_outputs++;
        end
    end

    always @(posedge clk) begin
        #2;
        if (watching) begin
            if (code != last_code) begin
                if (!last_done) steps++;
                if (last_done) late_moves++;

                // A wrap past 0 or 15 would jump more than five codes.
                if (code > last_code + MAX_MOVE || last_code > code + MAX_MOVE) wide_moves++;
            end
            if (done && !last_done) begin
                done_rises++;
                if (done_rises == 1) done_ns = $realtime;
            end
            last_code = code;
            last_done = done;
        end
    end

    always @(posedge track_best) begin
        if (watching) begin
            best_rises++;
            if (best_rises == 2) begin
                climbing = 1'b1;
                samples  = 1;
            end
        end
    end

    always @(negedge track_now) begin
        if (watching && climbing) samples++;
    end

    // -----------------------------------------------------------------------
    // Curves
    // -----------------------------------------------------------------------

    task automatic set_slope(input real slope_mv);
        for (int i = 0; i < 16; i++) curve[i] = 400.0 + slope_mv * i;
    endtask

    task automatic set_peak(input int peak, input real below_mv, input real above_mv);
        for (int i = 0; i < 16; i++)
            curve[i] = 400.0 - (i < peak ? below_mv : above_mv) * (i - peak) * (i - peak);
    endtask

    // -----------------------------------------------------------------------
    // Case runner
    // -----------------------------------------------------------------------

    int passed;
    int failed;

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic start_search(input bit restart);
        @(posedge clk);
        #1;
        en    = 1'b1;
        rf_on = 1'b1;
        go_ns = $realtime;
        if (!restart) watching = 1'b1;
    endtask

    task automatic clear_run();
        steps      = 0;
        samples    = 0;
        done_rises = 0;
        wide_moves = 0;
        late_moves = 0;
        best_rises = 0;
        climbing   = 1'b0;
        last_code  = MID_CODE;
        last_done  = 1'b0;
        done_ns    = 0.0;
    endtask

    // A nonzero abort_cycle drops en, or rf_on with abort_rf, that many
    // cycles after go, checks the abort and starts again.
    task automatic run_case(input string name, input int lowest, input int highest,
                            input int abort_cycle, input bit abort_rf, input real offset);
        string reasons;
        string cycles;
        real   residual;
        int    trimmed;

        reasons         = "";
        offset_mv       = offset;
        unknown_outputs = 0;
        self_compares   = 0;
        stale_holds     = 0;
        watching        = 1'b0;
        clear_run();

        // Reset
        en     = 1'b0;
        rf_on  = 1'b0;
        better = 1'b0;
        #3;
        rst_n = 1'b0;
        det      = curve[MID_CODE];
        det_code = MID_CODE;
        wait_cycles(3);
        #2;
        rst_n = 1'b1;
        wait_cycles(4);

        start_search(1'b0);

        // Abort and restart
        if (abort_cycle > 0) begin
            wait_cycles(abort_cycle);
            #3;
            if (done) reasons = {reasons, " done before the abort"};
            if (abort_rf) rf_on = 1'b0;
            else          en    = 1'b0;
            wait_cycles(ABORT_CYCLES);
            #2;
            if (code != MID_CODE)           reasons = {reasons, " code not 8 after abort"};
            if (done)                       reasons = {reasons, " done high after abort"};
            if (trim != MID_TRIM)           reasons = {reasons, " trim not mid-scale after abort"};
            if (track_best || track_now)    reasons = {reasons, " a hold tracks after abort"};
            if (dut.strobe_enable)          reasons = {reasons, " strobe enabled after abort"};
            wait_cycles(ABORT_CYCLES);
            clear_run();
            start_search(1'b1);
        end

        // Run to done
        for (int i = 0; i < RUN_CYCLES && !done; i++) @(posedge clk);
        wait_cycles(HOLD_CYCLES);
        trimmed  = trim;
        residual = offset_mv - (trimmed - MID_TRIM) * TRIM_UNIT_MV;
        cycles   = " --";
        if (done_rises > 0) cycles = $sformatf("%3d", $rtoi((done_ns - go_ns) / 10.0 + 0.5));

        // Checks
        if (done_rises == 0)                      reasons = {reasons, " done never rose"};
        if (done_rises > 1)                       reasons = {reasons, " done rose more than once"};
        if (!done)                                reasons = {reasons, " done fell"};
        if (code < lowest || code > highest)      reasons = {reasons, $sformatf(" code %0d outside %0d to %0d", code, lowest, highest)};
        if (steps > MAX_STEPS)                    reasons = {reasons, $sformatf(" %0d steps", steps)};
        if (samples > MAX_SAMPLES)                reasons = {reasons, $sformatf(" %0d samples", samples)};
        if (wide_moves > 0)                       reasons = {reasons, " code jumped more than five"};
        if (late_moves > 0)                       reasons = {reasons, " code moved after done"};
        if (self_compares > 0)                    reasons = {reasons, " a code compared with its own hold"};
        if (stale_holds > 0)                      reasons = {reasons, " a hold missed its code's level"};
        if (residual > 0.0 || residual <= -TRIM_UNIT_MV) reasons = {reasons, $sformatf(" trim residual %.2f mV", residual)};
        if (unknown_outputs > 0)                  reasons = {reasons, $sformatf(" %0d unknown outputs", unknown_outputs)};

        if (reasons == "") passed++;
        else               failed++;
        $display("%s  %-28s  code %2d  steps %0d  samples %0d  done at %s cycles  trim %2d%s",
                 reasons == "" ? "PASS" : "FAIL", name, code, steps, samples, cycles, trimmed, reasons);

        watching = 1'b0;
    endtask

    // A symmetric peak ties its two sides, which the trim calls worse. The
    // skewed peaks break every tie.
    task automatic run_peak(input int peak, input real below_mv, input real above_mv,
                            input string shape, input real offset);
        set_peak(peak, below_mv, above_mv);
        run_case($sformatf("peak at %0d%s", peak, shape), peak, peak, 0, 1'b0, offset);
    endtask

    // rst_n falls in mid-climb. The outputs must take their reset values at
    // once and stay known.
    task automatic run_reset_case();
        string reasons;

        reasons         = "";
        unknown_outputs = 0;
        set_slope(-1.5);
        en    = 1'b0;
        rf_on = 1'b0;
        #3;
        rst_n = 1'b0;
        wait_cycles(3);
        #2;
        rst_n = 1'b1;
        wait_cycles(4);
        start_search(1'b1);
        wait_cycles(45);
        #4;
        rst_n = 1'b0;
        #1;
        if (code != MID_CODE || trim != MID_TRIM || done || track_best || track_now || strobe)
            reasons = {reasons, " outputs not at reset values"};
        wait_cycles(5);
        if (unknown_outputs > 0) reasons = {reasons, $sformatf(" %0d unknown outputs", unknown_outputs)};
        rst_n = 1'b1;
        en    = 1'b0;
        rf_on = 1'b0;
        wait_cycles(4);

        if (reasons == "") passed++;
        else               failed++;
        $display("%s  %-28s%s", reasons == "" ? "PASS" : "FAIL", "reset in mid-climb", reasons);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    initial begin
        passed        = 0;
        failed        = 0;
        unknown_total = 0;
        flip_first    = 1'b0;
        rst_n         = 1'b0;
        en            = 1'b0;
        rf_on         = 1'b0;
        better        = 1'b0;

        // Monotone curves
        set_slope(-1.5);
        run_case("monotone falling", 0, 0, 0, 1'b0, 3.3);
        set_slope(1.2);
        run_case("monotone rising", 15, 15, 0, 1'b0, -2.1);

        // Peaks
        run_peak(3, 0.6, 0.6, "", 1.0);
        run_peak(8, 0.6, 0.6, "", 0.0);
        run_peak(12, 0.6, 0.6, "", -4.9);
        for (int peak = 0; peak < 16; peak++) begin
            if (peak != 3 && peak != 8 && peak != 12) run_peak(peak, 0.6, 0.6, "", 0.7 * (peak - 7));
        end
        for (int peak = 0; peak < 16; peak++) begin
            run_peak(peak, 0.6, 1.8, ", shallow below", 0.3 * peak - 2.0);
            run_peak(peak, 1.8, 0.6, ", shallow above", 2.0 - 0.3 * peak);
        end

        // Flat curve
        set_slope(0.0);
        run_case("flat", MID_CODE - 1, MID_CODE + 1, 0, 1'b0, 2.0);

        // Three strobes a vote
        flip_first = 1'b1;
        set_slope(-1.5);
        run_case("falling, three strobes", 0, 0, 0, 1'b0, 3.3);
        set_slope(1.2);
        run_case("rising, three strobes", 15, 15, 0, 1'b0, -2.1);
        set_peak(12, 0.6, 0.6);
        run_case("peak at 12, three strobes", 12, 12, 0, 1'b0, -4.9);
        flip_first = 1'b0;

        // Aborts
        set_slope(-1.5);
        run_case("en falls in mid-climb", 0, 0, 45, 1'b0, 3.3);
        run_case("rf_on falls in mid-climb", 0, 0, 45, 1'b1, 3.3);
        run_reset_case();

        if (unknown_total > 0) begin
            failed++;
            $display("FAIL  %-28s  %0d", "unknown outputs in the run", unknown_total);
        end else begin
            passed++;
            $display("PASS  %-28s  0", "unknown outputs in the run");
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
