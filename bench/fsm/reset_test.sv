// Calibration FSM reset test

`timescale 1ns/1fs

module reset_test;

    localparam real REF_PERIOD_NS = 31.25;
    localparam real REF_HZ = 32.0e6;
    localparam real SUPPLY_V = 1.8;
    localparam real TOGGLE_NS = 2.09;
    localparam int UNKNOWN_CYCLES = 8;
    localparam int FLOATING_CYCLES = 4;
    localparam int TOGGLING_CYCLES = 24;
    localparam int RUN_CYCLES = 120;
    localparam int SEARCH_WINDOW = 2;
    localparam int SEED = 17;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic [3:0] window;
    logic [15:0] target;
    logic stimulus;
    logic normal = 1'b0;
    logic presc;
    logic en_outer, en_inner, sw_even, sw_exp, sw_odd;
    logic [3:0] code;
    logic presc_en, mode_done, done, fail;
    logic [1:0] mode;
    logic model_presc;
    real outp, outn;

    int unknown_outputs = 0;
    int samples = 0;
    int seed = SEED;

    cal_fsm fsm (
        .clk_ref, .rst_n, .presc, .window, .target,
        .en_outer, .en_inner, .sw_even, .sw_exp, .sw_odd,
        .code, .presc_en, .mode_done, .mode, .done, .fail
    );

    lowtrio_model #(.CARRIER(1'b0)) model (
        .VDD(SUPPLY_V), .VSS(0.0), .IREF(100.0e-6), .EN(1'b1),
        .EN_OUTER(en_outer), .EN_INNER(en_inner),
        .SW_EVEN(sw_even), .SW_EXP(sw_exp), .SW_ODD(sw_odd),
        .CODE(code), .VTUNE(SUPPLY_V / 2.0), .PRESC_EN(presc_en),
        .OUTP(outp), .OUTN(outn), .PRESC(model_presc)
    );

    assign presc = normal ? model_presc : stimulus;

    always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // Count unknown output bits just after every reference clock edge
    always @(clk_ref) begin
        logic [15:0] outputs;
        #0.01;
        outputs = {en_outer, en_inner, sw_even, sw_exp, sw_odd, code, presc_en, mode_done, mode, done, fail};
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown_outputs++;
        samples++;
    end

    // Random word with some bits unknown
    function automatic logic [15:0] mixed_word();
        logic [15:0] value, unknown;
        value = $random(seed);
        unknown = $random(seed) & $random(seed);
        for (int index = 0; index < 16; index++)
            if (unknown[index])
                value[index] = 1'bx;
        return value;
    endfunction

    initial begin
        int previous;

        // Hold reset from time zero with every input unknown
        rst_n = 1'b0;
        window = 'x;
        target = 'x;
        stimulus = 1'bx;
        repeat (UNKNOWN_CYCLES) @(negedge clk_ref);
        $display("unknown inputs in reset: %0d edges, %0d unknown output bits", samples, unknown_outputs);

        // Float the inputs
        previous = unknown_outputs;
        window = 'z;
        target = 'z;
        stimulus = 1'bz;
        repeat (FLOATING_CYCLES) @(negedge clk_ref);
        $display("floating inputs in reset: %0d unknown output bits", unknown_outputs - previous);

        // Toggle PRESC and change the words, sometimes through X
        previous = unknown_outputs;
        fork
            begin : toggle
                forever begin
                    #(TOGGLE_NS);
                    stimulus = ($random(seed) % 8 == 0) ? 1'bx : (stimulus === 1'b1 ? 1'b0 : 1'b1);
                end
            end
            begin
                repeat (TOGGLING_CYCLES) begin
                    @(negedge clk_ref);
                    window = mixed_word();
                    target = mixed_word();
                end
                disable toggle;
            end
        join
        $display("toggling inputs in reset: %0d unknown output bits", unknown_outputs - previous);

        // Release with normal inputs and PRESC from the model
        previous = unknown_outputs;
        @(negedge clk_ref);
        window = SEARCH_WINDOW;
        target = $rtoi((2.0 ** SEARCH_WINDOW) * 4.0e9 / (16.0 * REF_HZ) + 0.5);
        normal = 1'b1;
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (RUN_CYCLES) @(negedge clk_ref);
        $display("%0d cycles after release: DONE %b, %0d unknown output bits",
                 RUN_CYCLES, done, unknown_outputs - previous);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
