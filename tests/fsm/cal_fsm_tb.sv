// Mode search testbench

`timescale 1ns/1fs

module cal_fsm_tb;

    localparam real REF_PERIOD_NS = 31.25;
    localparam real REF_HZ = 32.0e6;
    localparam int SETTLE_CYCLES = 2;
    localparam int DRAIN_CYCLES = 2;
    localparam int PHASE_STEPS = 100;
    localparam int SCALE_STEPS = 15;
    localparam int MAX_CYCLES = 4200;
    localparam int REPORT_LIMIT = 25;

    localparam logic [1:0] MODE_OFF = 2'd0;
    localparam logic [1:0] MODE_LOW = 2'd1;
    localparam logic [1:0] MODE_MIDDLE = 2'd2;
    localparam logic [1:0] MODE_HIGH = 2'd3;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic [3:0] window = 4'd2;
    logic [15:0] target = 16'd0;
    logic en_outer, en_inner, sw_even, sw_exp, sw_odd;
    logic [3:0] code;
    logic presc_en, mode_done;
    logic [1:0] mode;

    // PRESC source state
    logic oscillator = 1'b0;
    logic dead = 1'b0;
    real scale = 1.0;
    real start_time = 0.0;
    real start_delay = 0.0;
    int epoch = 0;
    logic presc;

    // Tallies
    int checks = 0;
    int failures = 0;
    int reported = 0;
    int unknown_outputs = 0;
    int single_edge_misses = 0;
    int single_edge_ties = 0;
    int both_edge_ties = 0;
    int done_cycles = -1;

    // Per search
    int edges_both = 0, edges_rise = 0;
    int seen_both = 0, seen_rise = 0;
    int measures = 0;
    logic [1:0] measured_mode [0:1];
    int measured_count [0:1];
    int bench_both [0:1];
    int bench_rise [0:1];

    cal_fsm #(.SETTLE_CYCLES(SETTLE_CYCLES), .DRAIN_CYCLES(DRAIN_CYCLES)) dut (
        .clk_ref, .rst_n, .presc, .window, .target,
        .en_outer, .en_inner, .sw_even, .sw_exp, .sw_odd,
        .code, .presc_en, .mode_done, .mode, .done(), .fail()
    );

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // Band frequency at code 8 and the target at its centre, GHz
    function automatic real band_ghz(logic [1:0] band);
        case (band)
            MODE_LOW:    return 3.55;
            MODE_MIDDLE: return 4.10;
            MODE_HIGH:   return 4.74;
            default:     return 0.0;
        endcase
    endfunction

    function automatic real target_ghz(logic [1:0] band);
        case (band)
            MODE_LOW:    return 3.58;
            MODE_MIDDLE: return 4.13;
            MODE_HIGH:   return 4.78;
            default:     return 0.0;
        endcase
    endfunction

    function automatic string band_name(logic [1:0] band);
        case (band)
            MODE_LOW:    return "low";
            MODE_MIDDLE: return "middle";
            MODE_HIGH:   return "high";
            default:     return "none";
        endcase
    endfunction

    // Decode the mode lines as the macro sees them
    function automatic logic [1:0] decode(logic [4:0] lines);
        case (lines)
            5'b10100: return MODE_LOW;
            5'b01010: return MODE_MIDDLE;
            5'b10001: return MODE_HIGH;
            default:  return MODE_OFF;
        endcase
    endfunction

    // Count the output bits that are X or Z. Icarus gets $isunknown of a
    // concatenation wrong, so the outputs are copied to a vector first.
    function automatic int unknown_count();
        logic [12:0] outputs;
        int unknown;
        outputs = {en_outer, en_inner, sw_even, sw_exp, sw_odd, code, presc_en, mode_done, mode};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown++;
        return unknown;
    endfunction

    // Expected count over a window: edges for both, rising edges for single
    function automatic int expected_count(real ghz, int window_log2, bit both);
        real edges;
        edges = (2.0 ** window_log2) * ghz * 1.0e9 / ((both ? 16.0 : 32.0) * REF_HZ);
        return $rtoi(edges + 0.5);
    endfunction

    // Pick the band as the search does: middle first, then the neighbour
    // on the target's side, the nearer wins and a tie keeps the middle
    function automatic logic [1:0] pick(int middle, int neighbour, logic [1:0] side, int goal);
        int middle_error, neighbour_error;
        middle_error = (middle > goal) ? middle - goal : goal - middle;
        neighbour_error = (neighbour > goal) ? neighbour - goal : goal - neighbour;
        return (neighbour_error < middle_error) ? side : MODE_MIDDLE;
    endfunction

    function automatic logic [1:0] side_of(int middle, int goal);
        return (middle > goal) ? MODE_LOW : MODE_HIGH;
    endfunction

    // Run the oscillator of the selected band. A half period follows the
    // mode lines as they stand at each edge. With no mode selected the
    // oscillator keeps the middle band's phase but its output stays low.
    function automatic real half_period_ns();
        real ghz;
        ghz = band_ghz(decode({en_outer, en_inner, sw_even, sw_exp, sw_odd}));
        if (ghz == 0.0)
            ghz = band_ghz(MODE_MIDDLE);
        return 16.0 / (scale * ghz);
    endfunction

    initial begin : presc_oscillator
        int mine;
        forever begin
            mine = epoch;
            oscillator = 1'b0;
            #(start_time + start_delay - $realtime);
            while (mine == epoch) begin
                #(half_period_ns());
                if (mine == epoch)
                    oscillator = ~oscillator;
            end
        end
    end

    always @* presc = oscillator && presc_en && !dead
                      && decode({en_outer, en_inner, sw_even, sw_exp, sw_odd}) != MODE_OFF;

    // Count PRESC edges inside the gate as the bench sees them
    always @(posedge presc) if (dut.gate) begin
        edges_rise++;
        edges_both++;
    end

    always @(negedge presc) if (dut.gate)
        edges_both++;

    // Record each measurement when the FSM takes it
    always @(posedge clk_ref) if (rst_n && dut.capture) begin
        if (measures < 2) begin
            measured_mode[measures] = dut.mode;
            measured_count[measures] = dut.window_count;
            bench_both[measures] = edges_both - seen_both;
            bench_rise[measures] = edges_rise - seen_rise;
        end
        seen_both = edges_both;
        seen_rise = edges_rise;
        measures++;
    end

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (reported < REPORT_LIMIT)
                $display("FAIL %s", what);
            else if (reported == REPORT_LIMIT)
                $display("FAIL (further failures are counted, not listed)");
            reported++;
        end
    endtask

    // Search once and check the outcome. expected is MODE_OFF where any
    // band may win, so that only the rule and the counts are checked.
    task automatic search(logic [1:0] expected, int goal, int window_log2,
                          real scale_in, real phase, bit dead_in, string label);
        int cycles;
        string where;
        logic [1:0] rule;
        logic [1:0] single_choice;
        int single_goal;
        int middle_error, neighbour_error;

        // Hold reset and restart PRESC at the chosen phase. The restart
        // waits half a reference cycle, so that the last half period of
        // the previous search has ended before the new one is timed.
        @(negedge clk_ref);
        rst_n = 1'b0;
        window = window_log2[3:0];
        target = goal[15:0];
        scale = scale_in;
        dead = dead_in;
        start_time = $realtime + REF_PERIOD_NS / 2.0;
        start_delay = phase * 32.0 / (scale_in * band_ghz(MODE_MIDDLE));
        epoch++;
        measures = 0;
        edges_both = 0;
        edges_rise = 0;
        seen_both = 0;
        seen_rise = 0;
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;

        // Wait for mode_done
        cycles = 0;
        while (!mode_done && cycles < MAX_CYCLES) begin
            @(posedge clk_ref);
            #1;
            cycles++;
            if (unknown_count() != 0)
                break;
        end

        where = $sformatf("%s scale %.3f phase %.2f window %0d target %0d", label, scale_in, phase,
                          window_log2, goal);
        check(mode_done === 1'b1, $sformatf("%s: no mode_done within %0d cycles", where, cycles));
        if (mode_done !== 1'b1)
            return;
        check(cycles == 1 + 2 * (SETTLE_CYCLES + (1 << window_log2) + DRAIN_CYCLES),
              $sformatf("%s: mode_done after %0d cycles", where, cycles));
        if (window_log2 == 2)
            done_cycles = cycles;
        check(measures == 2, $sformatf("%s: %0d measurements", where, measures));
        if (measures != 2)
            return;

        // Counts against the bench's own edge count
        check(measured_count[0] == bench_both[0] && measured_count[1] == bench_both[1],
              $sformatf("%s: counted %0d and %0d, bench saw %0d and %0d edges", where,
                        measured_count[0], measured_count[1], bench_both[0], bench_both[1]));

        // Order of the measurements and the decision rule
        check(measured_mode[0] == MODE_MIDDLE
              && measured_mode[1] == side_of(measured_count[0], goal),
              $sformatf("%s: measured %s then %s with middle count %0d", where,
                        band_name(measured_mode[0]), band_name(measured_mode[1]), measured_count[0]));
        rule = pick(measured_count[0], measured_count[1], measured_mode[1], goal);
        check(mode == rule, $sformatf("%s: chose %s from counts %0d and %0d, rule gives %s", where,
                                      band_name(mode), measured_count[0], measured_count[1],
                                      band_name(rule)));
        if (expected != MODE_OFF)
            check(mode == expected, $sformatf("%s: chose %s, target is in the %s band (counts %0d and %0d)",
                                              where, band_name(mode), band_name(expected),
                                              measured_count[0], measured_count[1]));

        // Outputs after mode_done, with the first code trial below the MSB
        check(decode({en_outer, en_inner, sw_even, sw_exp, sw_odd}) == mode
              && (code == 4'd4 || code == 4'd12) && presc_en === 1'b1,
              $sformatf("%s: lines %b, code %0d, presc_en %b for mode %s", where,
                        {en_outer, en_inner, sw_even, sw_exp, sw_odd}, code, presc_en, band_name(mode)));

        // Ties of both-edge counts
        middle_error = (measured_count[0] > goal) ? measured_count[0] - goal : goal - measured_count[0];
        neighbour_error = (measured_count[1] > goal) ? measured_count[1] - goal : goal - measured_count[1];
        if (middle_error == neighbour_error)
            both_edge_ties++;

        // What a single-edge search would have chosen in the same windows
        if (expected != MODE_OFF && !dead_in) begin
            single_goal = expected_count(scale_in * target_ghz(expected), window_log2, 1'b0);
            if (side_of(bench_rise[0], single_goal) == measured_mode[1]) begin
                single_choice = pick(bench_rise[0], bench_rise[1], measured_mode[1], single_goal);
                middle_error = (bench_rise[0] > single_goal) ? bench_rise[0] - single_goal
                                                             : single_goal - bench_rise[0];
                neighbour_error = (bench_rise[1] > single_goal) ? bench_rise[1] - single_goal
                                                                : single_goal - bench_rise[1];
                if (middle_error == neighbour_error)
                    single_edge_ties++;
                if (single_choice != expected)
                    single_edge_misses++;
            end
        end
    endtask

    // Sweep one band centre over the scale and the PRESC phase
    task automatic sweep_band(logic [1:0] band, int window_log2, int phases);
        int before_checks, before_failures;
        real scale_in;
        int goal;
        before_checks = checks;
        before_failures = failures;
        for (int step = 0; step < SCALE_STEPS; step++) begin
            scale_in = 0.93 + 0.01 * step;
            goal = expected_count(scale_in * target_ghz(band), window_log2, 1'b1);
            for (int index = 0; index < phases; index++)
                search(band, goal, window_log2, scale_in, real'(index) / phases, 1'b0,
                       $sformatf("%s band", band_name(band)));
        end
        $display("%s band target, window %0d: %0d searches, %0d checks, %0d failures",
                 band_name(band), window_log2, SCALE_STEPS * phases,
                 checks - before_checks, failures - before_failures);
    endtask

    initial begin
        int before_failures, before_ties;
        int middle_goal, low_goal;

        // Check the outputs in reset
        rst_n = 1'b0;
        #(3.0 * REF_PERIOD_NS);
        unknown_outputs = unknown_count();
        check(unknown_outputs == 0, $sformatf("%0d outputs unknown in reset", unknown_outputs));
        check(mode == MODE_OFF && !presc_en && !mode_done
              && decode({en_outer, en_inner, sw_even, sw_exp, sw_odd}) == MODE_OFF,
              "outputs in reset are not idle");
        $display("reset: %0d unknown outputs", unknown_outputs);

        // Sweep every band centre at the transistor run's window
        sweep_band(MODE_LOW, 2, PHASE_STEPS);
        sweep_band(MODE_MIDDLE, 2, PHASE_STEPS);
        sweep_band(MODE_HIGH, 2, PHASE_STEPS);

        // Sweep again at the calibration window, one phase for each scale
        sweep_band(MODE_LOW, 10, 1);
        sweep_band(MODE_MIDDLE, 10, 1);
        sweep_band(MODE_HIGH, 10, 1);

        // Aim between the low and middle bands so that counts tie
        before_failures = failures;
        before_ties = both_edge_ties;
        low_goal = expected_count(band_ghz(MODE_LOW), 2, 1'b1);
        middle_goal = expected_count(band_ghz(MODE_MIDDLE), 2, 1'b1);
        for (int index = 0; index < PHASE_STEPS; index++)
            search(MODE_OFF, (low_goal + middle_goal) / 2, 2, 1.0, real'(index) / PHASE_STEPS, 1'b0,
                   "between low and middle");
        $display("between bands, window 2: %0d searches, %0d failures, %0d ties",
                 PHASE_STEPS, failures - before_failures, both_edge_ties - before_ties);

        // Stop PRESC: both counts are zero and the tie keeps the middle band
        before_failures = failures;
        search(MODE_MIDDLE, expected_count(target_ghz(MODE_LOW), 2, 1'b1), 2, 1.0, 0.0, 1'b1,
               "dead PRESC");
        $display("dead PRESC: %0d failures", failures - before_failures);

        // Coverage of the tie cases
        check(single_edge_misses > 0, "the phase sweep never reached a single-edge miss");
        check(both_edge_ties > 0, "no search ended in a tie");

        $display("single_edge_misses = %0d", single_edge_misses);
        $display("single_edge_ties = %0d", single_edge_ties);
        $display("both_edge_ties = %0d", both_edge_ties);
        $display("done_cycles = %0d", done_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
