// Calibration FSM testbench around the macro model

`timescale 1ns/1fs

module cal_fsm_bench;

    localparam real REF_PERIOD_NS = 31.25;
    localparam real REF_HZ = 32.0e6;
    localparam real SUPPLY_V = 1.8;
    localparam real REFERENCE_A = 100.0e-6;
    localparam real TUNE_MARGIN_V = 0.2;
    localparam int TUNE_STEPS = 14;
    localparam int SETTLE_CYCLES = 2;
    localparam int DRAIN_CYCLES = 2;
    localparam int CAL_WINDOW = 10;
    localparam int SEARCH_WINDOW = 2;
    localparam real RANGE_LOW_GHZ = 3.40;
    localparam real RANGE_HIGH_GHZ = 4.99;
    localparam real OUTSIDE_STEPS = 2.5;
    localparam int BEYOND_GOAL = 16384;
    localparam int OVERLAP_TARGETS = 5;
    localparam int SWEEP_PHASES = 16;
    localparam int SEEK_PHASES = 8;
    localparam int SEEK_TUNES = 4;
    localparam real SEEK_TUNE_STEP_V = 0.002;
    localparam int MAX_COUNTS = 8;
    localparam int HOLD_CYCLES = 4;
    localparam int REPORT_LIMIT = 40;
    localparam int NOTE_LIMIT = 10;

    localparam logic [1:0] MODE_OFF = 2'd0;
    localparam logic [1:0] MODE_LOW = 2'd1;
    localparam logic [1:0] MODE_MIDDLE = 2'd2;
    localparam logic [1:0] MODE_HIGH = 2'd3;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic [3:0] window = 4'd0;
    logic [15:0] target = 16'd0;
    logic presc;
    logic en_outer, en_inner, sw_even, sw_exp, sw_odd;
    logic [3:0] code;
    logic presc_en, mode_done, done, fail;
    logic [1:0] mode;

    real vdd = SUPPLY_V;
    real vss = 0.0;
    real iref = REFERENCE_A;
    real vtune = SUPPLY_V / 2.0;
    logic enable = 1'b1;
    real outp, outn;

    cal_fsm #(.SETTLE_CYCLES(SETTLE_CYCLES), .DRAIN_CYCLES(DRAIN_CYCLES)) fsm (
        .clk_ref, .rst_n, .presc, .window, .target,
        .en_outer, .en_inner, .sw_even, .sw_exp, .sw_odd,
        .code, .presc_en, .mode_done, .mode, .done, .fail
    );

    lowtrio_model #(.CARRIER(1'b0)) model (
        .VDD(vdd), .VSS(vss), .IREF(iref), .EN(enable),
        .EN_OUTER(en_outer), .EN_INNER(en_inner),
        .SW_EVEN(sw_even), .SW_EXP(sw_exp), .SW_ODD(sw_odd),
        .CODE(code), .VTUNE(vtune), .PRESC_EN(presc_en),
        .OUTP(outp), .OUTN(outn), .PRESC(presc)
    );

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // Tallies
    int checks = 0;
    int failures = 0;
    int reported = 0;
    int outside_notes = 0;
    int ties [0:15];
    int group_checks, group_failures, group_runs;

    // Record of the present search
    int counts_taken = 0;
    logic [1:0] counted_mode [0:MAX_COUNTS-1];
    logic [3:0] counted_code [0:MAX_COUNTS-1];
    int counted_value [0:MAX_COUNTS-1];
    int counted_edges [0:MAX_COUNTS-1];
    int edges = 0;
    bit counting = 1'b0;
    real code_changed_at = 0.0;
    real mode_changed_at = 0.0;

    // Outcome of the replayed search
    logic [1:0] rule_mode;
    logic [3:0] rule_code;
    logic rule_fail;
    bit rule_tie;
    int rule_counts;
    string rule_error;

    task automatic check(bit ok, string what);
        checks++;
        group_checks++;
        if (!ok) begin
            failures++;
            group_failures++;
            if (reported < REPORT_LIMIT)
                $display("FAIL %s", what);
            else if (reported == REPORT_LIMIT)
                $display("FAIL (further failures are counted, not listed)");
            reported++;
        end
    endtask

    // Mode as the macro decodes its lines
    function automatic logic [1:0] decode(logic [4:0] lines);
        case (lines)
            5'b10100: return MODE_LOW;
            5'b01010: return MODE_MIDDLE;
            5'b10001: return MODE_HIGH;
            default:  return MODE_OFF;
        endcase
    endfunction

    function automatic logic [1:0] line_mode();
        return decode({en_outer, en_inner, sw_even, sw_exp, sw_odd});
    endfunction

    function automatic string band_name(logic [1:0] band);
        case (band)
            MODE_LOW:    return "low";
            MODE_MIDDLE: return "middle";
            MODE_HIGH:   return "high";
            default:     return "none";
        endcase
    endfunction

    // Settled frequency from the model's own function, GHz
    function automatic real band_ghz(logic [1:0] band, logic [3:0] setting, real tune);
        case (band)
            MODE_LOW:    return model.frequency_ghz(model.BAND_LOW, setting, tune, vdd);
            MODE_MIDDLE: return model.frequency_ghz(model.BAND_MIDDLE, setting, tune, vdd);
            MODE_HIGH:   return model.frequency_ghz(model.BAND_HIGH, setting, tune, vdd);
            default:     return 0.0;
        endcase
    endfunction

    // Code settling and oscillator start times from the model's parameters, ns
    function automatic real settle_ns(logic [1:0] band);
        case (band)
            MODE_LOW:    return model.LOW_SETTLE_NS;
            MODE_MIDDLE: return model.MIDDLE_SETTLE_NS;
            MODE_HIGH:   return model.HIGH_SETTLE_NS;
            default:     return 0.0;
        endcase
    endfunction

    function automatic real start_ns(logic [1:0] band);
        case (band)
            MODE_LOW:    return model.start_ns(model.BAND_LOW);
            MODE_MIDDLE: return model.start_ns(model.BAND_MIDDLE);
            MODE_HIGH:   return model.start_ns(model.BAND_HIGH);
            default:     return 0.0;
        endcase
    endfunction

    function automatic int goal_of(real ghz, int window_log2);
        return $rtoi((2.0 ** window_log2) * ghz * 1.0e9 / (16.0 * REF_HZ) + 0.5);
    endfunction

    // Frequency of one count, GHz
    function automatic real count_ghz(int window_log2);
        return 16.0 * REF_HZ / (2.0 ** window_log2) / 1.0e9;
    endfunction

    function automatic int distance(int count, int goal);
        return (count > goal) ? count - goal : goal - count;
    endfunction

    // Band reach at VDD/2 over every code
    function automatic real reach_ghz(logic [1:0] band, bit top);
        real extreme, ghz;
        extreme = band_ghz(band, 4'd0, vtune);
        for (int setting = 1; setting < 16; setting++) begin
            ghz = band_ghz(band, setting[3:0], vtune);
            if (top ? ghz > extreme : ghz < extreme)
                extreme = ghz;
        end
        return extreme;
    endfunction

    // Band edge over every code and VTUNE from 0.2 V to VDD - 0.2 V
    function automatic real tuned_ghz(logic [1:0] band, bit top);
        real extreme, ghz, tune;
        extreme = band_ghz(band, 4'd0, vtune);
        for (int step = 0; step <= TUNE_STEPS; step++) begin
            tune = TUNE_MARGIN_V + (vdd - 2.0 * TUNE_MARGIN_V) * step / TUNE_STEPS;
            for (int setting = 0; setting < 16; setting++) begin
                ghz = band_ghz(band, setting[3:0], tune);
                if (top ? ghz > extreme : ghz < extreme)
                    extreme = ghz;
            end
        end
        return extreme;
    endfunction

    // Spacing of the two codes of a band at VDD/2 that bracket a frequency,
    // zero when the band does not reach it
    function automatic real bracket_ghz(logic [1:0] band, real ghz);
        real above, below, setting_ghz;
        above = -1.0;
        below = -1.0;
        for (int setting = 0; setting < 16; setting++) begin
            setting_ghz = band_ghz(band, setting[3:0], vtune);
            if (setting_ghz >= ghz && (above < 0.0 || setting_ghz < above))
                above = setting_ghz;
            if (setting_ghz <= ghz && (below < 0.0 || setting_ghz > below))
                below = setting_ghz;
        end
        if (above < 0.0 || below < 0.0)
            return 0.0;
        return above - below;
    endfunction

    // Spacing at the end of a band's reach, from its last code to the next one in
    function automatic real end_step_ghz(logic [1:0] band, bit top);
        real outer, inner, ghz;
        outer = reach_ghz(band, top);
        inner = top ? 0.0 : 1.0e3;
        for (int setting = 0; setting < 16; setting++) begin
            ghz = band_ghz(band, setting[3:0], vtune);
            if (ghz != outer && (top ? ghz > inner : ghz < inner))
                inner = ghz;
        end
        return top ? outer - inner : inner - outer;
    endfunction

    // Count the output bits that are X or Z. The outputs are copied to a
    // vector first, because Icarus gets $isunknown of a concatenation wrong.
    function automatic int unknown_bits();
        logic [15:0] outputs;
        int unknown;
        outputs = {en_outer, en_inner, sw_even, sw_exp, sw_odd, code, presc_en, mode_done, mode, done, fail};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown++;
        return unknown;
    endfunction

    // Edges inside the gate as the bench sees them
    always @(presc)
        if (rst_n === 1'b1 && fsm.gate === 1'b1)
            edges++;

    // Take each count as the FSM captures it
    always @(posedge clk_ref)
        if (rst_n === 1'b1 && fsm.capture === 1'b1) begin
            if (counts_taken < MAX_COUNTS) begin
                counted_mode[counts_taken] = line_mode();
                counted_code[counts_taken] = code;
                counted_value[counts_taken] = fsm.window_count;
                counted_edges[counts_taken] = edges;
            end
            counts_taken++;
            edges = 0;
            counting = 1'b0;
        end

    // Time each code and mode change, and flag one inside a count
    always @(code) begin
        if (rst_n === 1'b1 && counting)
            check(1'b0, $sformatf("code moved to %0d at %.3f ns while a count was open", code, $realtime));
        code_changed_at = $realtime;
    end

    always @(en_outer or en_inner or sw_even or sw_exp or sw_odd) begin
        if (rst_n === 1'b1 && counting)
            check(1'b0, $sformatf("mode lines moved to %b at %.3f ns while a count was open",
                                  {en_outer, en_inner, sw_even, sw_exp, sw_odd}, $realtime));
        mode_changed_at = $realtime;
    end

    always @(negedge rst_n)
        counting = 1'b0;

    // Check that each count opens after the code has settled and the band has started
    always @(posedge fsm.gate)
        if (rst_n === 1'b1) begin
            real code_wait, mode_wait;
            counting = 1'b1;
            code_wait = settle_ns(line_mode());
            mode_wait = (start_ns(line_mode()) > code_wait) ? start_ns(line_mode()) : code_wait;
            check($realtime - code_changed_at >= code_wait && $realtime - mode_changed_at >= mode_wait,
                  $sformatf("count %0d opened at %.3f ns, %.3f ns after the code and %.3f ns after the mode changed, needs %.3f and %.3f ns",
                            counts_taken, $realtime, $realtime - code_changed_at,
                            $realtime - mode_changed_at, code_wait, mode_wait));
        end

    // Index into the record, zero past its end
    function automatic int counted(int index);
        return (index < counts_taken && index < MAX_COUNTS) ? counted_value[index] : 0;
    endfunction

    // Note the first count taken at another setting than the rule's
    function automatic void expect_setting(int index, logic [1:0] band, logic [3:0] setting);
        if (rule_error != "")
            return;
        if (index >= counts_taken || index >= MAX_COUNTS)
            rule_error = $sformatf("count %0d (%s band, code %0d) was never taken", index,
                                   band_name(band), setting);
        else if (counted_mode[index] != band || counted_code[index] != setting)
            rule_error = $sformatf("count %0d was taken in the %s band at code %0d, the rule gives the %s band at code %0d",
                                   index, band_name(counted_mode[index]), counted_code[index],
                                   band_name(band), setting);
    endfunction

    // Run the search rule on the counts that the FSM took
    function automatic void replay(int goal);
        int middle, neighbour, start, kept_count, trial_count, spacing, index;
        logic [1:0] side;
        logic [3:0] kept, trial, other;
        bit known;

        rule_error = "";

        // Mode search at code 8, a tie keeps the middle band
        expect_setting(0, MODE_MIDDLE, 4'd8);
        middle = counted(0);
        side = (middle > goal) ? MODE_LOW : MODE_HIGH;
        expect_setting(1, side, 4'd8);
        neighbour = counted(1);
        rule_tie = distance(middle, goal) == distance(neighbour, goal);
        rule_mode = (distance(neighbour, goal) < distance(middle, goal)) ? side : MODE_MIDDLE;

        // Successive approximation, the MSB decided by the count at code 8
        start = (rule_mode == side) ? neighbour : middle;
        known = start > goal;
        kept = known ? 4'd8 : 4'd0;
        kept_count = start;
        index = 2;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            trial = kept | (4'd1 << bit_index);
            expect_setting(index, rule_mode, trial);
            if (counted(index) > goal) begin
                kept = trial;
                kept_count = counted(index);
                known = 1'b1;
            end
            index++;
        end
        if (!known) begin
            expect_setting(index, rule_mode, kept);
            kept_count = counted(index);
            index++;
        end

        // Neighbour on the target's side, the SAR code kept on a tie
        if (kept_count > goal)
            other = (kept == 4'd15) ? 4'd14 : kept + 4'd1;
        else
            other = (kept == 4'd0) ? 4'd1 : kept - 4'd1;
        expect_setting(index, rule_mode, other);
        trial_count = counted(index);
        spacing = distance(trial_count, kept_count);
        if (distance(trial_count, goal) < distance(kept_count, goal)) begin
            kept = other;
            kept_count = trial_count;
        end
        rule_code = kept;
        rule_fail = (kept_count == 0) || (distance(kept_count, goal) > 2 * spacing);
        rule_counts = index + 1;
    endfunction

    // Hold reset, set the inputs and release. A positive phase holds EN low
    // until that long after the first mode change, which moves the phase of
    // PRESC in the middle band against the reference clock.
    task automatic begin_search(int goal, int window_log2, real phase_ns);
        @(negedge clk_ref);
        rst_n = 1'b0;
        window = window_log2[3:0];
        target = goal[15:0];
        counts_taken = 0;
        edges = 0;
        if (phase_ns > 0.0)
            enable = 1'b0;
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        if (phase_ns > 0.0) begin
            #(REF_PERIOD_NS / 2.0 + phase_ns);
            enable = 1'b1;
        end
    endtask

    // Wait for DONE, a count of cycles at most
    task automatic wait_done(int window_log2, output int cycles);
        int limit;
        limit = (MAX_COUNTS + 2) * (SETTLE_CYCLES + (1 << window_log2) + DRAIN_CYCLES + 1);
        cycles = 0;
        while (done !== 1'b1 && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1;
    endtask

    // Judge a finished search against the rule, the model and the target
    task automatic judge(string label, real ghz, int goal, int window_log2, int cycles, bit dead);
        string where;
        real expected, final_ghz, step_ghz, error_ghz, allowed_ghz;
        bit in_range;

        where = $sformatf("%s (%.4f GHz, window %0d, TARGET %0d)", label, ghz, window_log2, goal);
        group_runs++;
        check(done === 1'b1, $sformatf("%s: no DONE within %0d cycles", where, cycles));
        check(unknown_bits() == 0, $sformatf("%s: %0d output bits unknown at the end", where, unknown_bits()));
        if (done !== 1'b1)
            return;

        // Settings and outcome against the rule on the same counts
        replay(goal);
        check(rule_error == "", $sformatf("%s: %s", where, rule_error));
        check(counts_taken == rule_counts,
              $sformatf("%s: %0d counts taken, the rule takes %0d", where, counts_taken, rule_counts));
        check(mode === rule_mode && line_mode() == rule_mode,
              $sformatf("%s: ended in mode %0d with lines of the %s band, the rule gives the %s band (counts %0d and %0d)",
                        where, mode, band_name(line_mode()), band_name(rule_mode), counted(0), counted(1)));
        check(code === rule_code, $sformatf("%s: ended at code %0d, the rule gives code %0d", where, code, rule_code));
        check(fail === rule_fail, $sformatf("%s: FAIL is %b, the rule gives %b", where, fail, rule_fail));
        check(presc_en === 1'b0 && done === 1'b1 && mode_done === 1'b1,
              $sformatf("%s: PRESC_EN %b, DONE %b, MODE_DONE %b at the end", where, presc_en, done, mode_done));

        // Each count against the bench's own edges and the model's frequency.
        // Model delays round to 1 fs, so a hundredth of an edge is allowed.
        for (int index = 0; index < counts_taken && index < MAX_COUNTS; index++) begin
            expected = dead ? 0.0 : (2.0 ** window_log2) * REF_PERIOD_NS
                                    * band_ghz(counted_mode[index], counted_code[index], vtune) / 16.0;
            check(counted_value[index] == counted_edges[index],
                  $sformatf("%s: count %0d is %0d, the bench saw %0d edges", where, index,
                            counted_value[index], counted_edges[index]));
            check($abs(counted_value[index] - expected) <= 1.01,
                  $sformatf("%s: count %0d is %0d in the %s band at code %0d, the model gives %.2f", where,
                            index, counted_value[index], band_name(counted_mode[index]),
                            counted_code[index], expected));
        end

        // Ties of the mode search
        if (rule_tie) begin
            ties[window_log2]++;
            check(mode === MODE_MIDDLE, $sformatf("%s: counts %0d and %0d tie and the %s band was kept",
                                                  where, counted(0), counted(1), band_name(mode)));
        end

        // Dead oscillator
        if (dead) begin
            check(fail === 1'b1, $sformatf("%s: a dead oscillator ended without FAIL", where));
            return;
        end

        // Frequency error and FAIL at the calibration window
        if (window_log2 != CAL_WINDOW)
            return;
        in_range = ghz >= RANGE_LOW_GHZ && ghz <= RANGE_HIGH_GHZ;
        if (in_range)
            check(fail === 1'b0, $sformatf("%s: FAIL inside the range", where));
        final_ghz = band_ghz(mode, code, vtune);
        error_ghz = $abs(final_ghz - ghz);
        step_ghz = bracket_ghz(mode, ghz);
        if (step_ghz > 0.0) begin
            allowed_ghz = step_ghz / 2.0 + count_ghz(window_log2);
            check(error_ghz <= allowed_ghz,
                  $sformatf("%s: %s band code %0d gives %.4f GHz, %.2f MHz off, more than %.2f MHz",
                            where, band_name(mode), code, final_ghz, error_ghz * 1.0e3, allowed_ghz * 1.0e3));
        end else if (in_range) begin
            if (outside_notes < NOTE_LIMIT)
                $display("note: %s lies outside the %s band at VDD/2 (%.4f to %.4f GHz), so its error of %.2f MHz is not held to the code step",
                         where, band_name(mode), reach_ghz(mode, 1'b0), reach_ghz(mode, 1'b1), error_ghz * 1.0e3);
            outside_notes++;
        end
    endtask

    // Check that the outputs hold after DONE and that PRESC has stopped
    task automatic hold_after_done(string label);
        logic [15:0] outcome;
        if (done !== 1'b1)
            return;
        outcome = {en_outer, en_inner, sw_even, sw_exp, sw_odd, code, presc_en, mode_done, mode, done, fail};
        repeat (HOLD_CYCLES) @(posedge clk_ref);
        #1;
        check({en_outer, en_inner, sw_even, sw_exp, sw_odd, code, presc_en, mode_done, mode, done, fail} === outcome
              && presc === 1'b0,
              $sformatf("%s: outputs moved from %b to %b or PRESC ran in the %0d cycles after DONE", label, outcome,
                        {en_outer, en_inner, sw_even, sw_exp, sw_odd, code, presc_en, mode_done, mode, done, fail},
                        HOLD_CYCLES));
    endtask

    // Calibrate once and judge the outcome
    task automatic calibrate(string label, real ghz, int window_log2, real phase_ns = 0.0, bit dead = 1'b0);
        int goal, cycles;
        goal = goal_of(ghz, window_log2);
        begin_search(goal, window_log2, phase_ns);
        wait_done(window_log2, cycles);
        judge(label, ghz, goal, window_log2, cycles, dead);
        hold_after_done(label);
    endtask

    // Calibrate at a given TARGET, its frequency taken from the count
    task automatic calibrate_goal(string label, int goal, int window_log2, real phase_ns);
        int cycles;
        begin_search(goal, window_log2, phase_ns);
        wait_done(window_log2, cycles);
        judge(label, goal * count_ghz(window_log2), goal, window_log2, cycles, 1'b0);
        hold_after_done(label);
    endtask

    task automatic group_begin();
        group_checks = 0;
        group_failures = 0;
        group_runs = 0;
    endtask

    task automatic group_end(string name);
        $display("%s: %0d searches, %0d checks, %0d failures", name, group_runs, group_checks, group_failures);
    endtask

    // Sweep TARGET between the code-8 counts of the middle band and one
    // neighbour, at PRESC phases over one edge spacing of the middle band
    task automatic sweep_ties(logic [1:0] side, int window_log2, int phases);
        real middle_ghz, side_ghz, phase_ns;
        int low_goal, high_goal;
        middle_ghz = band_ghz(MODE_MIDDLE, 4'd8, vtune);
        side_ghz = band_ghz(side, 4'd8, vtune);
        low_goal = goal_of((side == MODE_LOW) ? side_ghz : middle_ghz, window_log2);
        high_goal = goal_of((side == MODE_LOW) ? middle_ghz : side_ghz, window_log2);
        for (int phase = 0; phase < phases; phase++) begin
            phase_ns = 1.0 + phase * 16.0 / middle_ghz / phases;
            for (int goal = low_goal; goal <= high_goal; goal++)
                calibrate_goal($sformatf("between middle and %s, phase %.3f ns", band_name(side), phase_ns),
                               goal, window_log2, phase_ns);
        end
    endtask

    // At each phase, search once at the midpoint, then again at the mean of
    // the two counts when they sum to an even number, which is a tie. The
    // phase moves only the middle band's count, because the neighbour band
    // starts on a clock edge, so VTUNE is stepped by a few mV, which moves
    // both counts, until this side meets a tie.
    task automatic seek_ties(logic [1:0] side, int window_log2, int phases);
        real middle_ghz, side_ghz, phase_ns;
        int middle, neighbour, met;
        met = ties[window_log2];
        for (int step = 0; step < SEEK_TUNES && ties[window_log2] == met; step++) begin
            vtune = SUPPLY_V / 2.0 + step * SEEK_TUNE_STEP_V;
            middle_ghz = band_ghz(MODE_MIDDLE, 4'd8, vtune);
            side_ghz = band_ghz(side, 4'd8, vtune);
            for (int phase = 0; phase < phases; phase++) begin
                phase_ns = 1.0 + phase * 16.0 / middle_ghz / phases;
                calibrate_goal($sformatf("middle and %s midpoint, VTUNE %.3f V, phase %.3f ns",
                                         band_name(side), vtune, phase_ns),
                               goal_of((middle_ghz + side_ghz) / 2.0, window_log2), window_log2, phase_ns);
                middle = counted(0);
                neighbour = counted(1);
                if ((middle + neighbour) % 2 == 0 && middle != neighbour)
                    calibrate_goal($sformatf("middle and %s tie, VTUNE %.3f V, phase %.3f ns",
                                             band_name(side), vtune, phase_ns),
                                   (middle + neighbour) / 2, window_log2, phase_ns);
            end
        end
        vtune = SUPPLY_V / 2.0;
    endtask

    // Assert reset inside a search and check the outputs while it is held
    task automatic reset_inside(string label, int cycles, real fraction);
        repeat (cycles) @(posedge clk_ref);
        #(fraction * REF_PERIOD_NS);
        rst_n = 1'b0;
        for (int edge_index = 0; edge_index < 4; edge_index++) begin
            if (edge_index == 0)
                #0.5;
            else
                @(posedge clk_ref);
            check({en_outer, en_inner, sw_even, sw_exp, sw_odd} === 5'b00000 && code === 4'd0
                  && presc_en === 1'b0 && mode_done === 1'b0 && mode === MODE_OFF
                  && done === 1'b0 && fail === 1'b0,
                  $sformatf("%s: in reset at %.3f ns the lines are %b, code %b, PRESC_EN %b, MODE_DONE %b, mode %b, DONE %b, FAIL %b",
                            label, $realtime, {en_outer, en_inner, sw_even, sw_exp, sw_odd}, code,
                            presc_en, mode_done, mode, done, fail));
        end
        check(presc === 1'b0, $sformatf("%s: PRESC still runs in reset", label));
        group_runs++;
    endtask

    initial begin
        real low_ghz, middle_ghz, high_ghz;
        real low_middle [0:1];
        real middle_high [0:1];
        real bottom_ghz, top_ghz, below_ghz, above_ghz;
        int window_cycles;

        foreach (ties[index])
            ties[index] = 0;
        window_cycles = SETTLE_CYCLES + (1 << CAL_WINDOW) + DRAIN_CYCLES;

        // Drive reset low as an edge. The PRESC-domain flops see reset only
        // when it falls, because PRESC is stopped while it is held.
        #1;
        rst_n = 1'b0;

        // Place the targets from the model's own function
        low_ghz = (reach_ghz(MODE_LOW, 1'b0) + reach_ghz(MODE_LOW, 1'b1)) / 2.0;
        middle_ghz = (reach_ghz(MODE_MIDDLE, 1'b0) + reach_ghz(MODE_MIDDLE, 1'b1)) / 2.0;
        high_ghz = (reach_ghz(MODE_HIGH, 1'b0) + reach_ghz(MODE_HIGH, 1'b1)) / 2.0;
        low_middle[0] = tuned_ghz(MODE_MIDDLE, 1'b0);
        low_middle[1] = tuned_ghz(MODE_LOW, 1'b1);
        middle_high[0] = tuned_ghz(MODE_HIGH, 1'b0);
        middle_high[1] = tuned_ghz(MODE_MIDDLE, 1'b1);
        bottom_ghz = reach_ghz(MODE_LOW, 1'b0);
        top_ghz = reach_ghz(MODE_HIGH, 1'b1);
        below_ghz = bottom_ghz - OUTSIDE_STEPS * end_step_ghz(MODE_LOW, 1'b0);
        above_ghz = top_ghz + OUTSIDE_STEPS * end_step_ghz(MODE_HIGH, 1'b1);
        $display("model at VDD/2: low %.4f to %.4f, middle %.4f to %.4f, high %.4f to %.4f GHz",
                 reach_ghz(MODE_LOW, 1'b0), reach_ghz(MODE_LOW, 1'b1),
                 reach_ghz(MODE_MIDDLE, 1'b0), reach_ghz(MODE_MIDDLE, 1'b1),
                 reach_ghz(MODE_HIGH, 1'b0), reach_ghz(MODE_HIGH, 1'b1));
        $display("overlaps over VTUNE: low and middle %.4f to %.4f GHz, middle and high %.4f to %.4f GHz",
                 low_middle[0], low_middle[1], middle_high[0], middle_high[1]);
        check(low_middle[1] > low_middle[0], "the low and middle bands of the model do not overlap");
        check(middle_high[1] > middle_high[0], "the middle and high bands of the model do not overlap");

        // Calibrate at each band centre
        group_begin();
        calibrate("low band centre", low_ghz, CAL_WINDOW);
        calibrate("middle band centre", middle_ghz, CAL_WINDOW);
        calibrate("high band centre", high_ghz, CAL_WINDOW);
        calibrate("low band centre", low_ghz, SEARCH_WINDOW);
        calibrate("middle band centre", middle_ghz, SEARCH_WINDOW);
        calibrate("high band centre", high_ghz, SEARCH_WINDOW);
        group_end("band centres");

        // Calibrate evenly across each overlap
        group_begin();
        for (int index = 0; index < OVERLAP_TARGETS; index++) begin
            real fraction;
            fraction = (index + 0.5) / OVERLAP_TARGETS;
            calibrate("low and middle overlap", low_middle[0] + fraction * (low_middle[1] - low_middle[0]),
                      CAL_WINDOW);
            calibrate("middle and high overlap", middle_high[0] + fraction * (middle_high[1] - middle_high[0]),
                      CAL_WINDOW);
        end
        group_end("overlaps");

        // Calibrate at the range ends and beyond the bands
        group_begin();
        calibrate("bottom of the range", RANGE_LOW_GHZ, CAL_WINDOW);
        calibrate("top of the range", RANGE_HIGH_GHZ, CAL_WINDOW);
        calibrate("below the low band", below_ghz, CAL_WINDOW);
        check(fail === 1'b1, $sformatf("%.4f GHz, %.1f code steps below the low band, ended without FAIL",
                                       below_ghz, OUTSIDE_STEPS));
        calibrate("above the high band", above_ghz, CAL_WINDOW);
        check(fail === 1'b1, $sformatf("%.4f GHz, %.1f code steps above the high band, ended without FAIL",
                                       above_ghz, OUTSIDE_STEPS));
        calibrate_goal("target beyond the counters", BEYOND_GOAL, CAL_WINDOW, 0.0);
        check(fail === 1'b1, $sformatf("TARGET %0d, beyond the counters, ended without FAIL", BEYOND_GOAL));
        calibrate_goal("largest target", 16'hffff, CAL_WINDOW, 0.0);
        check(fail === 1'b1, "TARGET 65535 ended without FAIL");
        group_end("range ends and beyond");

        // Meet ties of the mode search at both windows
        group_begin();
        sweep_ties(MODE_LOW, SEARCH_WINDOW, SWEEP_PHASES);
        sweep_ties(MODE_HIGH, SEARCH_WINDOW, SWEEP_PHASES);
        check(ties[SEARCH_WINDOW] > 0, $sformatf("no tie was met at window %0d", SEARCH_WINDOW));
        group_end($sformatf("ties at window %0d, %0d met", SEARCH_WINDOW, ties[SEARCH_WINDOW]));
        group_begin();
        seek_ties(MODE_LOW, CAL_WINDOW, SEEK_PHASES);
        seek_ties(MODE_HIGH, CAL_WINDOW, SEEK_PHASES);
        check(ties[CAL_WINDOW] > 0, $sformatf("no tie was met at window %0d", CAL_WINDOW));
        group_end($sformatf("ties at window %0d, %0d met", CAL_WINDOW, ties[CAL_WINDOW]));

        // Calibrate a dead oscillator
        group_begin();
        enable = 1'b0;
        calibrate("EN low", middle_ghz, CAL_WINDOW, 0.0, 1'b1);
        calibrate("EN low", middle_ghz, SEARCH_WINDOW, 0.0, 1'b1);
        enable = 1'b1;
        iref = 0.0;
        calibrate("IREF 0", low_ghz, CAL_WINDOW, 0.0, 1'b1);
        calibrate("IREF 0", high_ghz, SEARCH_WINDOW, 0.0, 1'b1);
        iref = REFERENCE_A;
        group_end("dead oscillator");

        // Reset inside a search, then search again
        group_begin();
        begin_search(goal_of(middle_ghz, CAL_WINDOW), CAL_WINDOW, 0.0);
        reset_inside("reset in the first count", window_cycles / 3, 0.3);
        calibrate("after a reset in the first count", high_ghz, CAL_WINDOW);
        begin_search(goal_of(high_ghz, CAL_WINDOW), CAL_WINDOW, 0.0);
        reset_inside("reset just before the first capture", window_cycles, 0.6);
        calibrate("after a reset before the first capture", low_ghz, CAL_WINDOW);
        begin_search(goal_of(low_ghz, CAL_WINDOW), CAL_WINDOW, 0.0);
        reset_inside("reset in the code search", 1 + 3 * window_cycles + window_cycles / 2, 0.45);
        calibrate("after a reset in the code search", middle_ghz, CAL_WINDOW);
        begin_search(goal_of(RANGE_HIGH_GHZ, CAL_WINDOW), CAL_WINDOW, 0.0);
        reset_inside("reset in the neighbour count", 1 + 5 * window_cycles + 10, 0.8);
        calibrate("after a reset in the neighbour count", RANGE_LOW_GHZ, CAL_WINDOW);
        iref = 0.0;
        calibrate("IREF 0 before a reset", middle_ghz, CAL_WINDOW, 0.0, 1'b1);
        iref = REFERENCE_A;
        reset_inside("reset after DONE with FAIL", 2, 0.5);
        calibrate("after a reset from FAIL", middle_ghz, CAL_WINDOW);
        group_end("reset inside a search");

        if (outside_notes > 0)
            $display("%0d targets inside the range lay outside the band that the search chose", outside_notes);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
