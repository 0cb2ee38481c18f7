// Mode search on the model, timed as the transistor search

`timescale 1ns/1fs

module model_search_tb #(
    parameter int SETTLE_CYCLES = 2,
    parameter int DRAIN_CYCLES = 2
);

    // Enable and reset edges of bench/search.spice, each at its midpoint
    localparam real EN_AT_NS = 1.05;
    localparam real RESET_AT_NS = 2.05;
    localparam real EDGE_NS = 0.1;
    localparam int DONE_CYCLES = 200;

    real release_ns, clock_ns, period_ns;

    real supply;
    logic en = 1'b0;
    logic clk_ref = 1'b0;
    logic rst_n = 1'b1;
    logic [3:0] window;
    logic [15:0] target;
    logic en_outer, en_inner, sw_even, sw_exp, sw_odd;
    logic [3:0] code;
    logic presc_en, mode_done, done, fail;
    logic [1:0] mode;
    real outp, outn;
    logic presc;

    lowtrio_model #(.CARRIER(1'b0)) model (
        .VDD(supply), .VSS(0.0), .IREF(100.0e-6), .EN(en),
        .EN_OUTER(en_outer), .EN_INNER(en_inner),
        .SW_EVEN(sw_even), .SW_EXP(sw_exp), .SW_ODD(sw_odd),
        .CODE(code), .VTUNE(supply / 2.0), .PRESC_EN(presc_en),
        .OUTP(outp), .OUTN(outn), .PRESC(presc)
    );

    cal_fsm #(.SETTLE_CYCLES(SETTLE_CYCLES), .DRAIN_CYCLES(DRAIN_CYCLES)) fsm (
        .clk_ref, .rst_n, .presc, .window, .target,
        .en_outer, .en_inner, .sw_even, .sw_exp, .sw_odd,
        .code, .presc_en, .mode_done, .mode, .done, .fail
    );

    // Report each count as it is taken
    always @(posedge clk_ref)
        if (rst_n === 1'b1 && fsm.capture === 1'b1)
            $display("cal_fsm: mode %0d count %0d target %0d at %.3f ns",
                     fsm.mode, fsm.window_count, target, $realtime);

    initial begin
        int cycles;
        int goal, log2_window;
        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "no +vdd");
        if (!$value$plusargs("target=%d", goal))
            $fatal(1, "no +target");
        if (!$value$plusargs("window=%d", log2_window))
            $fatal(1, "no +window");
        if (!$value$plusargs("release_ns=%f", release_ns))
            $fatal(1, "no +release_ns");
        if (!$value$plusargs("clock_ns=%f", clock_ns))
            $fatal(1, "no +clock_ns");
        if (!$value$plusargs("period_ns=%f", period_ns))
            $fatal(1, "no +period_ns");
        target = 16'(goal);
        window = 4'(log2_window);

        // Enable, reset pulse and the first clock edge
        #(EN_AT_NS) en = 1'b1;
        #(RESET_AT_NS - EN_AT_NS) rst_n = 1'b0;
        #(release_ns + EDGE_NS / 2.0 - RESET_AT_NS) rst_n = 1'b1;
        #(clock_ns - release_ns);
        fork
            forever begin
                clk_ref = 1'b1;
                #(period_ns / 2.0) clk_ref = 1'b0;
                #(period_ns / 2.0);
            end
        join_none

        // Wait for the mode search
        cycles = 0;
        while (mode_done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(negedge clk_ref);
            cycles++;
        end
        if (mode_done === 1'b1)
            $display("model_search: mode %0d at %.3f ns", mode, $realtime);
        else
            $display("model_search: unfinished");
        $finish;
    end

endmodule
