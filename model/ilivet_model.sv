// =============================================================================
// ilivet_model.sv   Real-number model of the ILIVET analog chain
// =============================================================================
`timescale 1ns/1fs

module ilivet_model #(
    // The defaults are the architecture's budget targets (0.7 %/mV at 250 MHz).
    // Every sign-off use overrides all of them with the fit of its own corner.

    // fit reference
    parameter real TEMP_REF_C         = 27.0,
    parameter real VDD_REF_V          = 1.8,

    // sensing stage: VA against the pair's threshold shift
    parameter real VA_LEVEL_V         = 0.75,
    parameter real SENSE_GAIN         = 1.75,     // V/V
    parameter real SENSE_CURVE        = 0.0,      // 1/V
    parameter real SENSE_TEMP         = 0.0,      // V/K
    parameter real SENSE_TEMP_CURVE   = 0.0,      // V/K^2
    parameter real SENSE_SUPPLY       = 0.0,      // V/V
    parameter real SENSE_SUPPLY_CURVE = 0.0,      // 1/V

    // follower: drop VDD - PSENSE against VA
    parameter real DROP_LEVEL_V       = 1.15,
    parameter real FOLLOWER_GAIN      = 2.5,      // V/V
    parameter real FOLLOWER_CURVE     = 0.0,      // 1/V
    parameter real FOLLOWER_CUBIC     = 0.0,      // 1/V^2
    parameter real FOLLOWER_TEMP      = 0.0,      // V/K
    parameter real FOLLOWER_TEMP_CURVE   = 0.0,   // V/K^2
    parameter real FOLLOWER_SUPPLY    = 0.0,      // V/V
    parameter real FOLLOWER_SUPPLY_CURVE = 0.0,   // 1/V

    // converter and ring: ln f against the drop
    parameter real FREQ_LEVEL_MHZ     = 250.0,
    parameter real VCO_GAIN           = 1.6,      // 1/V
    parameter real VCO_CURVE          = 0.0,      // 1/V^2
    parameter real VCO_CUBIC          = 0.0,      // 1/V^3
    parameter real VCO_TEMP           = 0.0,      // 1/K
    parameter real VCO_TEMP_CURVE     = 0.0,      // 1/K^2
    parameter real VCO_SUPPLY         = 0.0,      // 1/V
    parameter real VCO_SUPPLY_CURVE   = 0.0,      // 1/V^2

    // ring start after EN, and the prescaler's state at power-up
    parameter real START_NS           = 50.0,
    parameter int  PRESCALER_STATE    = 0
) (
    input  real  SHIFT_MV,
    input  real  TEMP_C,
    input  real  VDD_V,
    input  logic EN,
    output real  VA_V,
    output real  PSENSE_V,
    output real  FREQ_MHZ,
    output logic CKV,
    output logic CK4
);

    // -------------------------------------------------------------------------
    // Transfer
    // -------------------------------------------------------------------------
    real shift_v;
    real temp_k;
    real supply_v;
    real va_step;
    real drop_v;
    real drop_step;

    assign shift_v  = SHIFT_MV * 1.0e-3;
    assign temp_k   = TEMP_C - TEMP_REF_C;
    assign supply_v = VDD_V - VDD_REF_V;

    assign VA_V = VA_LEVEL_V
                + SENSE_GAIN   * shift_v  + SENSE_CURVE        * shift_v  * shift_v
                + SENSE_TEMP   * temp_k   + SENSE_TEMP_CURVE   * temp_k   * temp_k
                + SENSE_SUPPLY * supply_v + SENSE_SUPPLY_CURVE * supply_v * supply_v;

    assign va_step = VA_V - VA_LEVEL_V;
    assign drop_v  = DROP_LEVEL_V
                   + FOLLOWER_GAIN   * va_step  + FOLLOWER_CURVE        * va_step  * va_step
                   + FOLLOWER_CUBIC  * va_step  * va_step * va_step
                   + FOLLOWER_TEMP   * temp_k   + FOLLOWER_TEMP_CURVE   * temp_k   * temp_k
                   + FOLLOWER_SUPPLY * supply_v + FOLLOWER_SUPPLY_CURVE * supply_v * supply_v;
    assign PSENSE_V = VDD_V - drop_v;

    assign drop_step = drop_v - DROP_LEVEL_V;
    assign FREQ_MHZ  = FREQ_LEVEL_MHZ * $exp(
                         VCO_GAIN   * drop_step + VCO_CURVE        * drop_step * drop_step
                       + VCO_CUBIC  * drop_step * drop_step * drop_step
                       + VCO_TEMP   * temp_k    + VCO_TEMP_CURVE   * temp_k    * temp_k
                       + VCO_SUPPLY * supply_v  + VCO_SUPPLY_CURVE * supply_v  * supply_v);

    // -------------------------------------------------------------------------
    // Gated ring
    // -------------------------------------------------------------------------
    // EN low forces the ring to its stop level within one half period, as the
    // unstarved stop devices do.
    initial CKV = 1'b0;

    always begin
        CKV = 1'b0;
        wait (EN === 1'b1);
        #(START_NS);
        while (EN === 1'b1) begin
            if (!(FREQ_MHZ > 0.0))
                $fatal(1, "ilivet_model: frequency %g MHz at shift %g mV", FREQ_MHZ, SHIFT_MV);
            #(500.0 / FREQ_MHZ);
            if (EN === 1'b1)
                CKV = ~CKV;
        end
    end

    // -------------------------------------------------------------------------
    // Ripple divide-by-4
    // -------------------------------------------------------------------------
    // No reset, as in the circuit, so the phase carries over between conversions
    logic half = PRESCALER_STATE[0];
    logic quarter = PRESCALER_STATE[1];

    always @(posedge CKV) half <= ~half;
    always @(negedge half) quarter <= ~quarter;

    assign CK4 = quarter;

endmodule
