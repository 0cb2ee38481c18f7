// Calibration FSM with a report of its measurements

`timescale 1ns/1ps

// The ports keep the order of cal_fsm, because d_cosim connects them by
// position: the inputs first, then the outputs, each vector MSB first.
module cal_fsm_probe #(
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
    output logic [1:0]  mode
);

    cal_fsm #(.SETTLE_CYCLES(SETTLE_CYCLES), .DRAIN_CYCLES(DRAIN_CYCLES)) fsm (
        .clk_ref, .rst_n, .presc, .window, .target,
        .en_outer, .en_inner, .sw_even, .sw_exp, .sw_odd,
        .code, .presc_en, .mode_done, .mode, .done(), .fail()
    );

    // Report each count as it is taken, and the outcome
    always @(posedge clk_ref)
        if (rst_n === 1'b1 && fsm.capture === 1'b1)
            $display("cal_fsm: mode %0d count %0d target %0d at %.3f ns",
                     fsm.mode, fsm.window_count, target, $realtime);

    always @(posedge mode_done)
        $display("cal_fsm: mode_done mode %0d at %.3f ns", mode, $realtime);

endmodule
