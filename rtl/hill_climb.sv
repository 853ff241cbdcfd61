// ---------------------------------------------------------------------------
// hill_climb.sv   comparator offset trim and tank code search
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module hill_climb (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       rf_on,
    input  logic       better,
    output logic [3:0] code,
    output logic [3:0] trim,
    output logic       track_best,
    output logic       track_now,
    output logic       strobe,
    output logic       done
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    localparam logic [3:0] MID_CODE      = 4'd8;
    localparam logic [4:0] WAIT_CYCLES   = 5'd25;
    localparam logic [4:0] SETTLE_CYCLES = 5'd3;
    localparam logic [3:0] MAX_SAMPLES   = 4'd12;

    typedef enum logic [3:0] {
        IDLE,
        WAIT,
        TRIM_TRACK,
        TRIM_STROBE,
        SETTLE,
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
    // State
    // -----------------------------------------------------------------------

    state_t     state,        state_next;
    logic [4:0] count,        count_next;
    logic [3:0] trim_bit,     trim_bit_next;
    logic [3:0] samples,      samples_next;
    logic       first,        first_next;
    logic       up,           up_next;
    logic       reversed,     reversed_next;
    logic       finish,       finish_next;
    logic [3:0] best_code,    best_code_next;
    logic [3:0] target,       target_next;
    logic [3:0] code_next;
    logic [3:0] trim_next;
    logic       track_best_next;
    logic       track_now_next;
    logic       strobe_next;
    logic       done_next;

    // -----------------------------------------------------------------------
    // Decisions
    // -----------------------------------------------------------------------

    // The carry bit of a 5-bit step marks a code outside 0 to 15.
    logic       take;
    logic [3:0] best_taken;
    logic [4:0] ahead;
    logic [4:0] behind;
    logic [3:0] ahead_code;
    logic [3:0] behind_code;
    logic       ahead_valid;
    logic       behind_valid;
    logic [3:0] trim_decided;
    logic       last_trim_bit;
    logic       last_sample;

    assign take          = first || better;
    assign best_taken    = take ? code : best_code;
    assign ahead         = up ? {1'b0, best_taken} + 5'd1 : {1'b0, best_taken} - 5'd1;
    assign behind        = up ? {1'b0, best_taken} - 5'd1 : {1'b0, best_taken} + 5'd1;
    assign ahead_code    = ahead[3:0];
    assign behind_code   = behind[3:0];
    assign ahead_valid   = !ahead[4];
    assign behind_valid  = !behind[4];
    assign trim_decided  = better ? trim : trim & ~trim_bit;
    assign last_trim_bit = trim_bit[0];
    assign last_sample   = samples == MAX_SAMPLES - 4'd1;

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------

    always_comb begin
        state_next      = state;
        count_next      = count;
        trim_bit_next   = trim_bit;
        samples_next    = samples;
        first_next      = first;
        up_next         = up;
        reversed_next   = reversed;
        finish_next     = finish;
        best_code_next  = best_code;
        target_next     = target;
        code_next       = code;
        trim_next       = trim;
        track_best_next = 1'b0;
        track_now_next  = 1'b0;
        strobe_next     = 1'b0;
        done_next       = done;

        case (state)
            IDLE: begin
                if (go) begin
                    state_next = WAIT;
                    count_next = WAIT_CYCLES - 5'd1;
                end
            end

            WAIT: begin
                if (count == 5'd0) begin
                    state_next      = TRIM_TRACK;
                    trim_bit_next   = 4'b1000;
                    trim_next       = 4'b1000;
                    track_best_next = 1'b1;
                    track_now_next  = 1'b1;
                end else begin
                    count_next = count - 5'd1;
                end
            end

            TRIM_TRACK: begin
                state_next  = TRIM_STROBE;
                strobe_next = 1'b1;
            end

            TRIM_STROBE: begin
                trim_next = trim_decided;
                if (last_trim_bit) begin
                    state_next     = SETTLE;
                    count_next     = SETTLE_CYCLES - 5'd1;
                    samples_next   = 4'd0;
                    first_next     = 1'b1;
                    up_next        = 1'b1;
                    reversed_next  = 1'b0;
                    finish_next    = 1'b0;
                    best_code_next = MID_CODE;
                    target_next    = MID_CODE;
                end else begin
                    state_next      = TRIM_TRACK;
                    trim_bit_next   = trim_bit >> 1;
                    trim_next       = trim_decided | (trim_bit >> 1);
                    track_best_next = 1'b1;
                    track_now_next  = 1'b1;
                end
            end

            SETTLE: begin
                if (count == 5'd0) begin
                    state_next     = TRACK;
                    track_now_next = 1'b1;
                end else begin
                    count_next = count - 5'd1;
                end
            end

            // The first sample at mid-scale is copied without a comparison.
            TRACK: begin
                state_next  = STROBE;
                strobe_next = !first;
            end

            // better is read from the comparator's SR latch on the edge that
            // ends the strobe cycle, one clock period after strobe rose.
            STROBE: begin
                state_next      = COPY;
                track_best_next = take;
                best_code_next  = best_taken;
                samples_next    = samples + 4'd1;
                if (last_sample) begin
                    finish_next = 1'b1;
                end else if (take && ahead_valid) begin
                    target_next = ahead_code;
                end else if (!reversed && behind_valid) begin
                    reversed_next = 1'b1;
                    up_next       = !up;
                    target_next   = behind_code;
                end else begin
                    finish_next = 1'b1;
                end
            end

            // code moves on the edge that ends the copy, as track_best falls.
            // The detector takes nanoseconds to follow, so the best hold
            // keeps the level of the code it copied.
            COPY: begin
                first_next = 1'b0;
                if (finish) begin
                    state_next = SETTLED;
                    code_next  = best_code;
                    done_next  = 1'b1;
                end else begin
                    state_next = SETTLE;
                    count_next = SETTLE_CYCLES - 5'd1;
                    code_next  = target;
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
            state_next      = IDLE;
            code_next       = MID_CODE;
            trim_next       = 4'd0;
            track_best_next = 1'b0;
            track_now_next  = 1'b0;
            strobe_next     = 1'b0;
            done_next       = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            count      <= 5'd0;
            trim_bit   <= 4'd0;
            samples    <= 4'd0;
            first      <= 1'b0;
            up         <= 1'b1;
            reversed   <= 1'b0;
            finish     <= 1'b0;
            best_code  <= MID_CODE;
            target     <= MID_CODE;
            code       <= MID_CODE;
            trim       <= 4'd0;
            track_best <= 1'b0;
            track_now  <= 1'b0;
            strobe     <= 1'b0;
            done       <= 1'b0;
        end else begin
            state      <= state_next;
            count      <= count_next;
            trim_bit   <= trim_bit_next;
            samples    <= samples_next;
            first      <= first_next;
            up         <= up_next;
            reversed   <= reversed_next;
            finish     <= finish_next;
            best_code  <= best_code_next;
            target     <= target_next;
            code       <= code_next;
            trim       <= trim_next;
            track_best <= track_best_next;
            track_now  <= track_now_next;
            strobe     <= strobe_next;
            done       <= done_next;
        end
    end

endmodule
