// ---------------------------------------------------------------------------
// hill_climb.sv   comparator offset trim and tank code search
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hill_climb #(
    parameter int TRIM_BITS = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 en,
    input  logic                 rf_on,
    input  logic                 better,
    output logic [3:0]           code,
    output logic [TRIM_BITS-1:0] trim,
    output logic                 track_best,
    output logic                 track_now,
    output logic                 strobe,
    output logic                 done
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    // The schedule counts 10 ns cycles from go. Both holds follow det from
    // go and are held once, 100 ns after go, for the whole trim. The trim
    // then takes 13 cycles when every vote ends after two strobes and ends
    // just as the climb is due, 250 ns after en and rf_on. A third strobe
    // delays the climb. The longest climb takes six samples.
    localparam logic [3:0]           MID_CODE     = 4'd8;
    localparam logic [TRIM_BITS-1:0] MID_TRIM     = 1 << (TRIM_BITS - 1);
    localparam logic [4:0]           TRIM_START   = 5'd7;
    localparam logic [4:0]           CLIMB_START  = 5'd21;
    localparam logic [1:0]           TRACK_CYCLES = 2'd3;
    localparam logic [3:0]           MAX_SAMPLES  = 4'd6;

    typedef enum logic [3:0] {
        IDLE,
        WAIT,
        TRIM_TRACK,
        TRIM_STROBE,
        TRIM_DONE,
        TRACK,
        STROBE,
        COPY,
        SETTLED
    } state_t;

    // -----------------------------------------------------------------------
    // Reset and input synchronisers
    // -----------------------------------------------------------------------

    // rst_n clears every flop at once and is released on the second rising
    // clk edge after it rises, so a release near an edge cannot split the
    // state register.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [1:0] en_sync;
    logic [1:0] rf_on_sync;
    logic       go;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_sync    <= 2'b00;
            rf_on_sync <= 2'b00;
        end else begin
            en_sync    <= {en_sync[0], en};
            rf_on_sync <= {rf_on_sync[0], rf_on};
        end
    end

    assign go = en_sync[1] && rf_on_sync[1];

    // -----------------------------------------------------------------------
    // Comparator clock
    // -----------------------------------------------------------------------

    // The strobe is gated onto the low half of clk. The holds and the trim
    // change on the rising edge and have half a period to settle before the
    // latch fires, and better is stable again when the next rising edge reads
    // it. strobe_enable only changes while clk is high, so no glitch reaches
    // the comparator.
    logic strobe_enable;

    assign strobe = strobe_enable & ~clk;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    state_t               state,         state_next;
    logic [4:0]           timer,         timer_next;
    logic [1:0]           count,         count_next;
    logic [1:0]           votes,         votes_next;
    logic [1:0]           strobes,       strobes_next;
    logic [TRIM_BITS-1:0] trim_bit,      trim_bit_next;
    logic [3:0]           samples,       samples_next;
    logic                 finish,        finish_next;
    logic [3:0]           range_low,     range_low_next;
    logic [3:0]           range_high,    range_high_next;
    logic [3:0]           best_code,     best_code_next;
    logic [3:0]           target,        target_next;
    logic [3:0]           code_next;
    logic [TRIM_BITS-1:0] trim_next;
    logic                 track_best_next;
    logic                 track_now_next;
    logic                 strobe_enable_next;
    logic                 done_next;

    // -----------------------------------------------------------------------
    // Majority of three strobes
    // -----------------------------------------------------------------------

    // The vote ends as soon as two strobes agree, since a third cannot
    // change the outcome.
    logic [1:0] votes_read;
    logic [1:0] strobes_read;
    logic       decided;
    logic       verdict;

    assign votes_read   = votes + {1'b0, better};
    assign strobes_read = strobes + 2'd1;
    assign decided      = votes_read == 2'd2 || strobes_read - votes_read == 2'd2;
    assign verdict      = votes_read == 2'd2;

    logic                 last_trim_bit;
    logic [TRIM_BITS-1:0] trim_kept;

    assign last_trim_bit = trim_bit[0];
    assign trim_kept     = verdict ? trim : trim & ~trim_bit;

    // -----------------------------------------------------------------------
    // Climb step
    // -----------------------------------------------------------------------

    // range_low and range_high bound the codes where the optimum can still
    // lie. Every sampled code but the best lies outside them, so no code is
    // sampled twice and none is compared with its own held value.
    logic       first;
    logic       take;
    logic       rising;
    logic       up_taken;
    logic [3:0] best_taken;
    logic [3:0] low_taken;
    logic [3:0] high_taken;
    logic       last_sample;

    assign first       = samples == 4'd0;
    assign take        = first || verdict;
    assign rising      = code > best_code;
    assign up_taken    = !first && rising;
    assign best_taken  = take ? code : best_code;
    assign last_sample = samples == MAX_SAMPLES - 4'd1;

    always_comb begin
        low_taken  = range_low;
        high_taken = range_high;
        if (!first) begin
            if (verdict && rising) low_taken  = best_code + 4'd1;
            else if (verdict)      high_taken = best_code - 4'd1;
            else if (rising)       high_taken = code - 4'd1;
            else                   low_taken  = code + 4'd1;
        end
    end

    // The next code is taken on the side of the best with more codes left,
    // on a tie in the direction of travel (down from mid-scale at the first
    // sample), two codes away while three or more are left there and one
    // away otherwise. The seven codes above mid-scale, left after a worse
    // first step down, are entered at 11 rather than 10, which keeps every
    // optimum within six steps.
    logic [3:0] below;
    logic [3:0] above;
    logic       step_up;
    logic [3:0] span;
    logic [3:0] stride;
    logic       step_finish;
    logic [3:0] step_target;

    assign below       = best_taken - low_taken;
    assign above       = high_taken - best_taken;
    assign step_up     = above > below || (above == below && up_taken);
    assign span        = step_up ? above : below;
    assign step_finish = last_sample || span == 4'd0;
    assign step_target = step_up ? best_taken + stride : best_taken - stride;

    always_comb begin
        if (span == 4'd7)      stride = 4'd3;
        else if (span > 4'd2)  stride = 4'd2;
        else                   stride = 4'd1;
    end

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------

    always_comb begin
        state_next         = state;
        timer_next         = (state == IDLE || timer == 5'h1f) ? timer : timer + 5'd1;
        count_next         = count;
        votes_next         = votes;
        strobes_next       = strobes;
        trim_bit_next      = trim_bit;
        samples_next       = samples;
        finish_next        = finish;
        range_low_next     = range_low;
        range_high_next    = range_high;
        best_code_next     = best_code;
        target_next        = target;
        code_next          = code;
        trim_next          = trim;
        track_best_next    = 1'b0;
        track_now_next     = 1'b0;
        strobe_enable_next = 1'b0;
        done_next          = done;

        case (state)
            IDLE: begin
                timer_next      = 5'd0;
                samples_next    = 4'd0;
                finish_next     = 1'b0;
                range_low_next  = 4'd0;
                range_high_next = 4'd15;
                best_code_next  = MID_CODE;
                if (go) state_next = WAIT;
            end

            // Both holds follow det through the start-up. A hold that joined
            // det only for the trim's one cycle would pull det down by a sixth
            // of its step and be held before det recovered.
            WAIT: begin
                track_best_next = 1'b1;
                track_now_next  = 1'b1;
                if (timer == TRIM_START) begin
                    state_next    = TRIM_TRACK;
                    trim_bit_next = MID_TRIM;
                    trim_next     = MID_TRIM;
                end
            end

            // The holds are released with the first bit under test set.
            TRIM_TRACK: begin
                state_next         = TRIM_STROBE;
                votes_next         = 2'd0;
                strobes_next       = 2'd0;
                strobe_enable_next = 1'b1;
            end

            // A better verdict on equal holds means the now side still wins,
            // so the bit stays set to add width on the best side. The next
            // bit is strobed on the same held values, since both holds
            // carry the one settled det.
            //
            // One unit is added after the last bit, so that equal holds are
            // called worse. The climb then moves only on a real gain and
            // stays at mid-scale on a flat curve instead of running to an end.
            TRIM_STROBE: begin
                votes_next   = votes_read;
                strobes_next = strobes_read;
                if (!decided) begin
                    strobe_enable_next = 1'b1;
                end else begin
                    if (last_trim_bit) begin
                        state_next = TRIM_DONE;
                        trim_next  = &trim_kept ? trim_kept : trim_kept + 1'b1;
                    end else begin
                        trim_bit_next      = trim_bit >> 1;
                        trim_next          = trim_kept | (trim_bit >> 1);
                        votes_next         = 2'd0;
                        strobes_next       = 2'd0;
                        strobe_enable_next = 1'b1;
                    end
                end
            end

            // The climb waits for its start time. The first sample at
            // mid-scale is copied without a comparison.
            TRIM_DONE: begin
                if (timer >= CLIMB_START) begin
                    state_next      = COPY;
                    samples_next    = 4'd1;
                    finish_next     = step_finish;
                    best_code_next  = code;
                    target_next     = step_target;
                    track_best_next = 1'b1;
                end
            end

            // The present code settles while the now hold tracks det.
            TRACK: begin
                if (count == 2'd0) begin
                    state_next         = STROBE;
                    votes_next         = 2'd0;
                    strobes_next       = 2'd0;
                    strobe_enable_next = 1'b1;
                end else begin
                    count_next     = count - 2'd1;
                    track_now_next = 1'b1;
                end
            end

            // A better code is copied into the best hold before the code
            // moves. A worse code moves on at once.
            STROBE: begin
                votes_next   = votes_read;
                strobes_next = strobes_read;
                if (!decided) begin
                    strobe_enable_next = 1'b1;
                end else begin
                    samples_next    = samples + 4'd1;
                    best_code_next  = best_taken;
                    range_low_next  = low_taken;
                    range_high_next = high_taken;
                    target_next     = step_target;
                    finish_next     = step_finish;
                    if (verdict) begin
                        state_next      = COPY;
                        track_best_next = 1'b1;
                    end else if (step_finish) begin
                        state_next = SETTLED;
                        code_next  = best_taken;
                        done_next  = 1'b1;
                    end else begin
                        state_next     = TRACK;
                        count_next     = TRACK_CYCLES - 2'd1;
                        code_next      = step_target;
                        track_now_next = 1'b1;
                    end
                end
            end

            // code moves on the edge that ends the copy, as track_best falls.
            // The detector takes nanoseconds to follow, so the best hold
            // keeps the level of the code it copied.
            COPY: begin
                if (finish) begin
                    state_next = SETTLED;
                    code_next  = best_code;
                    done_next  = 1'b1;
                end else begin
                    state_next     = TRACK;
                    count_next     = TRACK_CYCLES - 2'd1;
                    code_next      = target;
                    track_now_next = 1'b1;
                end
            end

            SETTLED: begin
            end

            default: begin
                state_next = IDLE;
            end
        endcase

        // Abort
        if (!go && state != IDLE) begin
            state_next         = IDLE;
            code_next          = MID_CODE;
            trim_next          = MID_TRIM;
            track_best_next    = 1'b0;
            track_now_next     = 1'b0;
            strobe_enable_next = 1'b0;
            done_next          = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= 5'd0;
            count         <= 2'd0;
            votes         <= 2'd0;
            strobes       <= 2'd0;
            trim_bit      <= '0;
            samples       <= 4'd0;
            finish        <= 1'b0;
            range_low     <= 4'd0;
            range_high    <= 4'd15;
            best_code     <= MID_CODE;
            target        <= MID_CODE;
            code          <= MID_CODE;
            trim          <= MID_TRIM;
            track_best    <= 1'b0;
            track_now     <= 1'b0;
            strobe_enable <= 1'b0;
            done          <= 1'b0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            count         <= count_next;
            votes         <= votes_next;
            strobes       <= strobes_next;
            trim_bit      <= trim_bit_next;
            samples       <= samples_next;
            finish        <= finish_next;
            range_low     <= range_low_next;
            range_high    <= range_high_next;
            best_code     <= best_code_next;
            target        <= target_next;
            code          <= code_next;
            trim          <= trim_next;
            track_best    <= track_best_next;
            track_now     <= track_now_next;
            strobe_enable <= strobe_enable_next;
            done          <= done_next;
        end
    end

endmodule
