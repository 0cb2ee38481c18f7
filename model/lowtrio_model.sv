// Lowtrio real-number model

`timescale 1ns/1fs

module lowtrio_model #(
    parameter bit CARRIER = 1'b1
) (
    input  real        VDD,
    input  real        VSS,
    input  real        IREF,
    input  logic       EN,
    input  logic       EN_OUTER,
    input  logic       EN_INNER,
    input  logic       SW_EVEN,
    input  logic       SW_EXP,
    input  logic       SW_ODD,
    input  logic [3:0] CODE,
    input  real        VTUNE,
    input  logic       PRESC_EN,
    output real        OUTP,
    output real        OUTN,
    output logic       PRESC
);

    // Corner parameters from the model bench's fit
    `include "lowtrio_params.svh"

    localparam real PI = 3.14159265358979;
    localparam real VDD_MIN = 1.5;
    localparam real IREF_MIN = 50.0e-6;
    localparam real SETTLE_TOLERANCE = 1.0e-3;

    typedef enum logic [1:0] {BAND_NONE, BAND_LOW, BAND_MIDDLE, BAND_HIGH} band_t;

    // Band selected by the mode lines
    function automatic band_t band_of(logic outer, logic inner, logic even, logic expansion, logic odd);
        case ({outer, inner, even, expansion, odd})
            5'b10100: return BAND_LOW;
            5'b01010: return BAND_MIDDLE;
            5'b10001: return BAND_HIGH;
            default:  return BAND_NONE;
        endcase
    endfunction

    // Half-circuit inductance and tank capacitances of each band
    function automatic real inductance_nh(band_t band);
        case (band)
            BAND_LOW:    return LOW_L_NH;
            BAND_MIDDLE: return MIDDLE_L_NH;
            default:     return HIGH_L_NH;
        endcase
    endfunction

    function automatic real fixed_pf(band_t band);
        case (band)
            BAND_LOW:    return LOW_C0_PF;
            BAND_MIDDLE: return MIDDLE_C0_PF;
            default:     return HIGH_C0_PF;
        endcase
    endfunction

    function automatic real bit_pf(band_t band, int index);
        case (band)
            BAND_LOW:    return index == 0 ? LOW_C1_PF : index == 1 ? LOW_C2_PF
                              : index == 2 ? LOW_C4_PF : LOW_C8_PF;
            BAND_MIDDLE: return index == 0 ? MIDDLE_C1_PF : index == 1 ? MIDDLE_C2_PF
                              : index == 2 ? MIDDLE_C4_PF : MIDDLE_C8_PF;
            default:     return index == 0 ? HIGH_C1_PF : index == 1 ? HIGH_C2_PF
                              : index == 2 ? HIGH_C4_PF : HIGH_C8_PF;
        endcase
    endfunction

    // Varactor as a quadratic about VDD/2
    function automatic real varactor_pf(band_t band, real tune, real supply);
        real offset;
        offset = tune - supply / 2.0;
        case (band)
            BAND_LOW:    return LOW_CVAR1_PF_V * offset + LOW_CVAR2_PF_V2 * offset * offset;
            BAND_MIDDLE: return MIDDLE_CVAR1_PF_V * offset + MIDDLE_CVAR2_PF_V2 * offset * offset;
            default:     return HIGH_CVAR1_PF_V * offset + HIGH_CVAR2_PF_V2 * offset * offset;
        endcase
    endfunction

    function automatic real tank_pf(band_t band, logic [3:0] code, real tune, real supply);
        real total;
        total = fixed_pf(band) + varactor_pf(band, tune, supply);
        for (int index = 0; index < 4; index++)
            if (code[index])
                total += bit_pf(band, index);
        return total;
    endfunction

    // Settled frequency, f = 1 / (2 pi sqrt(L C))
    function automatic real frequency_ghz(band_t band, logic [3:0] code, real tune, real supply);
        if (band == BAND_NONE)
            return 0.0;
        return 1.0e-9 / (2.0 * PI * $sqrt(inductance_nh(band) * 1.0e-9
                                          * tank_pf(band, code, tune, supply) * 1.0e-12));
    endfunction

    // Settled frequency by band number (1 low, 2 middle, 3 high), as the FSM's mode
    function automatic real settled_ghz(logic [1:0] number, logic [3:0] code, real tune, real supply);
        return frequency_ghz(band_t'(number), code, tune, supply);
    endfunction

    // Differential swing at the buffer output, linear in the code
    function automatic real swing_vpp(band_t band, logic [3:0] code);
        real bottom, top;
        case (band)
            BAND_LOW:    begin bottom = LOW_SWING0_VPP;    top = LOW_SWING15_VPP;    end
            BAND_MIDDLE: begin bottom = MIDDLE_SWING0_VPP; top = MIDDLE_SWING15_VPP; end
            BAND_HIGH:   begin bottom = HIGH_SWING0_VPP;   top = HIGH_SWING15_VPP;   end
            default:     return 0.0;
        endcase
        return bottom + (top - bottom) * code / 15.0;
    endfunction

    function automatic real start_ns(band_t band);
        case (band)
            BAND_LOW:    return LOW_START_NS;
            BAND_MIDDLE: return MIDDLE_START_NS;
            default:     return HIGH_START_NS;
        endcase
    endfunction

    // Time constant that settles a code 15 to 0 step to 0.1% in the measured time
    function automatic real settle_tau_ns(band_t band);
        real settle, step;
        case (band)
            BAND_LOW:    settle = LOW_SETTLE_NS;
            BAND_MIDDLE: settle = MIDDLE_SETTLE_NS;
            default:     settle = HIGH_SETTLE_NS;
        endcase
        step = 1.0 - frequency_ghz(band, 4'd15, VDD / 2.0, VDD) / frequency_ghz(band, 4'd0, VDD / 2.0, VDD);
        return settle / $ln(step / SETTLE_TOLERANCE);
    endfunction

    // Operating state
    band_t band;
    logic running;
    real run_since;
    real from_ghz, to_ghz, change_at;
    real now_ghz;
    real swing;
    real tau_ns;
    int epoch;

    assign band = band_of(EN_OUTER, EN_INNER, SW_EVEN, SW_EXP, SW_ODD);
    assign running = (EN === 1'b1) && (band != BAND_NONE) && (VDD - VSS >= VDD_MIN) && (IREF >= IREF_MIN);

    initial begin
        epoch = 0;
        tau_ns = 1.0;
        run_since = 0.0;
        from_ghz = 0.0;
        to_ghz = 0.0;
        change_at = 0.0;
    end

    // Restart the oscillation on enable or a band change
    always @(running or band) begin
        epoch++;
        if (running)
            tau_ns = settle_tau_ns(band);
        run_since = $realtime;
        to_ghz = running ? frequency_ghz(band, CODE, VTUNE, VDD) : 0.0;
        from_ghz = to_ghz;
        change_at = $realtime;
    end

    // Move the frequency from where it is toward the new code or tune setting
    always @(CODE or VTUNE or VDD) begin
        if (running) begin
            from_ghz = present_ghz();
            to_ghz = frequency_ghz(band, CODE, VTUNE, VDD);
            tau_ns = settle_tau_ns(band);
            change_at = $realtime;
        end
    end

    function automatic real present_ghz();
        real elapsed;
        if (!running)
            return 0.0;
        elapsed = ($realtime - change_at) / tau_ns;
        if (elapsed > 40.0)
            return to_ghz;
        return to_ghz + (from_ghz - to_ghz) * $exp(-elapsed);
    endfunction

    function automatic logic started();
        return running && ($realtime >= run_since + start_ns(band));
    endfunction

    // Prescaler output, one toggle every 16 carrier periods
    always begin : prescaler
        int seen;
        if (!(started() && PRESC_EN === 1'b1)) begin
            PRESC = 1'b0;
            if (running && PRESC_EN === 1'b1)
                #(run_since + start_ns(band) - $realtime);
            else
                @(running or band or PRESC_EN);
        end else begin
            seen = epoch;
            now_ghz = present_ghz();
            #(16.0 / now_ghz);
            if (seen == epoch && PRESC_EN === 1'b1)
                PRESC = ~PRESC;
        end
    end

    // CML output around its common mode, drawn only when CARRIER is set
    always begin : carrier
        if (!(CARRIER && started())) begin
            OUTP = OUT_CM_V;
            OUTN = OUT_CM_V;
            if (CARRIER && running)
                #(run_since + start_ns(band) - $realtime);
            else
                @(running or band);
        end else begin
            swing = swing_vpp(band, CODE);
            OUTP = OUT_CM_V + swing / 4.0;
            OUTN = OUT_CM_V - swing / 4.0;
            #(0.5 / present_ghz());
            OUTP = OUT_CM_V - swing / 4.0;
            OUTN = OUT_CM_V + swing / 4.0;
            #(0.5 / present_ghz());
        end
    end

endmodule
