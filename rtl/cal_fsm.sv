// Lowtrio calibration FSM

`timescale 1ns/1ps

module cal_fsm #(
    parameter int SETTLE_CYCLES = 2,
    parameter int DRAIN_CYCLES = 2
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        presc,
    input  logic [3:0]  window,
    input  logic [15:0] target,
    output logic        en_outer,
    output logic        en_inner,
    output logic        sw_even,
    output logic        sw_exp,
    output logic        sw_odd,
    output logic [3:0]  code,
    output logic        presc_en,
    output logic        mode_done,
    output logic [1:0]  mode,
    output logic        done,
    output logic        fail
);

    // Each edge counter holds 2^10 reference cycles of the fastest PRESC.
    // WINDOW above 10 counts as 10, because the window timer keeps only its
    // low bits of 2^WINDOW - 1.
    localparam int WINDOW_MAX = 10;
    localparam int EDGE_BITS = 13;
    localparam int COUNT_BITS = EDGE_BITS + 1;
    localparam int TIMER_BITS = WINDOW_MAX;
    localparam logic [3:0] CODE_MIDDLE = 4'd8;

    localparam logic [1:0] MODE_OFF = 2'd0;
    localparam logic [1:0] MODE_LOW = 2'd1;
    localparam logic [1:0] MODE_MIDDLE = 2'd2;
    localparam logic [1:0] MODE_HIGH = 2'd3;

    typedef enum logic [2:0] {START, SETTLE, GATE, DRAIN, DONE} state_t;
    typedef enum logic [2:0] {STEP_MIDDLE, STEP_BAND, STEP_BIT, STEP_CODE, STEP_NEIGHBOUR} step_t;

    // Mode lines as {en_outer, en_inner, sw_even, sw_exp, sw_odd}
    function automatic logic [4:0] mode_lines(logic [1:0] band);
        case (band)
            MODE_LOW:    return 5'b10100;
            MODE_MIDDLE: return 5'b01010;
            MODE_HIGH:   return 5'b10001;
            default:     return 5'b00000;
        endcase
    endfunction

    // Code one step away from the target, staying inside the bank
    function automatic logic [3:0] neighbour_of(logic [3:0] from, logic high);
        if (high)
            return (from == 4'd15) ? 4'd14 : from + 1'b1;
        return (from == 4'd0) ? 4'd1 : from - 1'b1;
    endfunction

    // Count both PRESC edges inside the gate, one synchroniser for each edge.
    // The counters are cleared while the gate is low, before each window. The
    // clear is released while the synchronised gate is still low, so no
    // counter can move at its release.
    state_t state, state_next;
    logic gate;
    logic clear;
    logic counter_rst_n;
    logic [1:0] rise_sync, fall_sync;
    logic [EDGE_BITS-1:0] rise_count, fall_count;

    assign counter_rst_n = rst_n & ~clear;

    always_ff @(posedge presc or negedge rst_n) begin
        if (!rst_n)
            rise_sync <= '0;
        else
            rise_sync <= {rise_sync[0], gate};
    end

    always_ff @(negedge presc or negedge rst_n) begin
        if (!rst_n)
            fall_sync <= '0;
        else
            fall_sync <= {fall_sync[0], gate};
    end

    edge_counter #(.WIDTH(EDGE_BITS)) rise_counter (
        .clk(presc), .rst_n(counter_rst_n), .enable(rise_sync[1]), .count(rise_count)
    );

    edge_counter #(.WIDTH(EDGE_BITS), .FALLING(1'b1)) fall_counter (
        .clk(presc), .rst_n(counter_rst_n), .enable(fall_sync[1]), .count(fall_count)
    );

    // Reference domain
    step_t step, step_next;
    logic [TIMER_BITS-1:0] timer, timer_next;
    logic [1:0] mode_next;
    logic [3:0] code_next;
    logic gate_next;
    logic presc_en_next;
    logic mode_done_next, done_next, fail_next;
    logic [1:0] bit_index, bit_index_next;
    logic [3:0] sar_code, sar_code_next;
    logic code_known, code_known_next;
    logic [COUNT_BITS-1:0] held_distance, held_distance_next;
    logic held_above, held_above_next;
    logic held_zero, held_zero_next;
    logic [COUNT_BITS-1:0] window_count, goal;
    logic [COUNT_BITS:0] offset;
    logic [COUNT_BITS-1:0] distance;
    logic above, zero, nearer, kept_zero, same_side, far;
    logic [COUNT_BITS:0] difference;
    logic [COUNT_BITS-1:0] kept_distance, gap;
    logic capture;

    // Read the counters DRAIN_CYCLES after the gate falls. With PRESC above
    // about 40 MHz the synchronised gate has stopped both counters by then,
    // so the paths from them into this domain are static when sampled and
    // need no synchroniser.
    assign capture = (state == DRAIN) && (timer == '0);
    assign window_count = COUNT_BITS'(rise_count) + COUNT_BITS'(fall_count);

    // Clamp a target beyond the counters to their top, which no count
    // reaches. The longest window gives at most about 11,200 edges at the
    // fastest PRESC, so the clamped distance still exceeds two code steps and
    // FAIL rises as it would for the target itself.
    assign goal = (target >> COUNT_BITS) != '0 ? '1 : target[COUNT_BITS-1:0];

    // Signed offset of the count from the target, and its size
    assign offset = {1'b0, window_count} - {1'b0, goal};
    assign above = !offset[COUNT_BITS] && (offset != '0);
    assign distance = offset[COUNT_BITS] ? COUNT_BITS'(-offset) : offset[COUNT_BITS-1:0];
    assign zero = (window_count == '0);

    // The new count against the held one, from one subtraction
    assign difference = {1'b0, distance} - {1'b0, held_distance};
    assign nearer = difference[COUNT_BITS];
    assign gap = nearer ? COUNT_BITS'(-difference) : difference[COUNT_BITS-1:0];

    // Of the final code and its neighbour, keep the nearer. The kept count is
    // more than two code steps off when the two lie on one side of the target
    // and the kept distance exceeds twice the gap between them.
    assign kept_distance = nearer ? distance : held_distance;
    assign kept_zero = nearer ? zero : held_zero;
    assign same_side = (above == held_above);
    assign far = same_side && ((COUNT_BITS+1)'(kept_distance) > {gap, 1'b0});

    // Step the search
    always_comb begin
        state_next = state;
        step_next = step;
        timer_next = timer;
        mode_next = mode;
        code_next = code;
        gate_next = gate;
        presc_en_next = presc_en;
        mode_done_next = mode_done;
        done_next = done;
        fail_next = fail;
        bit_index_next = bit_index;
        sar_code_next = sar_code;
        code_known_next = code_known;
        held_distance_next = held_distance;
        held_above_next = held_above;
        held_zero_next = held_zero;

        case (state)
            START: begin
                mode_next = MODE_MIDDLE;
                code_next = CODE_MIDDLE;
                presc_en_next = 1'b1;
                step_next = STEP_MIDDLE;
                timer_next = TIMER_BITS'(SETTLE_CYCLES - 1);
                state_next = SETTLE;
            end

            SETTLE: begin
                if (timer == '0) begin
                    gate_next = 1'b1;
                    timer_next = (TIMER_BITS'(1) << window) - 1'b1;
                    state_next = GATE;
                end else begin
                    timer_next = timer - 1'b1;
                end
            end

            GATE: begin
                if (timer == '0) begin
                    gate_next = 1'b0;
                    timer_next = TIMER_BITS'(DRAIN_CYCLES - 1);
                    state_next = DRAIN;
                end else begin
                    timer_next = timer - 1'b1;
                end
            end

            DRAIN: begin
                if (!capture) begin
                    timer_next = timer - 1'b1;
                end else begin
                    timer_next = TIMER_BITS'(SETTLE_CYCLES - 1);
                    state_next = SETTLE;
                    case (step)
                        // Measure the neighbour band on the target's side
                        STEP_MIDDLE: begin
                            held_distance_next = distance;
                            held_above_next = above;
                            held_zero_next = zero;
                            mode_next = above ? MODE_LOW : MODE_HIGH;
                            step_next = STEP_BAND;
                        end

                        // Keep the nearer band, and the middle band on a tie.
                        // Its count at the middle code decides the MSB.
                        STEP_BAND: begin
                            if (nearer) begin
                                held_distance_next = distance;
                                held_above_next = above;
                                held_zero_next = zero;
                            end else begin
                                mode_next = MODE_MIDDLE;
                            end
                            mode_done_next = 1'b1;
                            if (nearer ? above : held_above) begin
                                sar_code_next = CODE_MIDDLE;
                                code_known_next = 1'b1;
                                code_next = 4'b1100;
                            end else begin
                                code_next = 4'b0100;
                            end
                            bit_index_next = 2'd2;
                            step_next = STEP_BIT;
                        end

                        // Keep a set bit while the frequency is still above the target
                        STEP_BIT: begin
                            if (above) begin
                                sar_code_next = code;
                                held_distance_next = distance;
                                held_above_next = above;
                                held_zero_next = zero;
                                code_known_next = 1'b1;
                            end
                            if (bit_index != 2'd0) begin
                                bit_index_next = bit_index - 1'b1;
                                code_next = (above ? code : sar_code) | (4'd1 << (bit_index - 1'b1));
                            end else if (above || code_known) begin
                                code_next = above ? neighbour_of(code, 1'b1) : neighbour_of(sar_code, held_above);
                                step_next = STEP_NEIGHBOUR;
                            end else begin
                                code_next = sar_code;
                                step_next = STEP_CODE;
                            end
                        end

                        // Count the final code when no trial kept its bit
                        STEP_CODE: begin
                            held_distance_next = distance;
                            held_above_next = above;
                            held_zero_next = zero;
                            code_known_next = 1'b1;
                            code_next = neighbour_of(sar_code, above);
                            step_next = STEP_NEIGHBOUR;
                        end

                        // Keep the nearer code, then flag a zero or far count
                        default: begin
                            if (nearer)
                                sar_code_next = code;
                            else
                                code_next = sar_code;
                            fail_next = kept_zero || far;
                            presc_en_next = 1'b0;
                            done_next = 1'b1;
                            state_next = DONE;
                        end
                    endcase
                end
            end

            default: ;
        endcase
    end

    // Register the state and every output
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            step <= STEP_MIDDLE;
            timer <= '0;
            mode <= MODE_OFF;
            {en_outer, en_inner, sw_even, sw_exp, sw_odd} <= mode_lines(MODE_OFF);
            code <= '0;
            gate <= 1'b0;
            clear <= 1'b1;
            presc_en <= 1'b0;
            mode_done <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            bit_index <= '0;
            sar_code <= '0;
            code_known <= 1'b0;
            held_distance <= '0;
            held_above <= 1'b0;
            held_zero <= 1'b0;
        end else begin
            state <= state_next;
            step <= step_next;
            timer <= timer_next;
            mode <= mode_next;
            {en_outer, en_inner, sw_even, sw_exp, sw_odd} <= mode_lines(mode_next);
            code <= code_next;
            gate <= gate_next;
            clear <= (state_next == SETTLE);
            presc_en <= presc_en_next;
            mode_done <= mode_done_next;
            done <= done_next;
            fail <= fail_next;
            bit_index <= bit_index_next;
            sar_code <= sar_code_next;
            code_known <= code_known_next;
            held_distance <= held_distance_next;
            held_above <= held_above_next;
            held_zero <= held_zero_next;
        end
    end

endmodule
