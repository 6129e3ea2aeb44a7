// ----------------------------------------------------------------------------
// sasket.va    Sasket temperature-sensor macro, behavioural model
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module sasket(VDD, VSS, VOUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5);
    inout VDD, VSS, VOUT;
    input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDD, VSS, VOUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical TARGET;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // bipolar pair
    parameter real ratio         = 8.0       from (1.0:inf);    // Q2 to Q1 emitter area
    parameter real area_error    = 0.0       from (-0.5:0.5);   // dQ, relative error of ratio
    parameter real nf            = 1.018     from (0.9:1.2);    // emission coefficient at tnom
    parameter real tnf           = 1.5e-4;                      // 1/K
    parameter real tnf2          = 0.0;                         // 1/K^2
    parameter real tnom          = 27.0;                        // C

    // core gain (I3/I1)(R2/R1) about tref
    parameter real core_gain     = 4.386     from (0:inf);
    parameter real gain_tc1      = 0.0;                         // 1/K
    parameter real gain_tc2      = 0.0;                         // 1/K^2
    parameter real tref          = 25.0;                        // C

    // offsets, referred to the dVBE node and to the buffer input
    parameter real core_offset   = 0.0;                         // V
    parameter real buffer_offset = 0.0;                         // V

    // network: R_below / R_total at code 0 and its fall per code
    parameter real tap_first     = 0.41667   from (0:1);
    parameter real tap_step      = 5.09e-4   from [0:0.01);

    // buffer output
    parameter real rout          = 1.0       from (0:inf);      // Ohm
    parameter real tau           = 0.11e-6   from (0:inf);      // s
    parameter real idd           = 113e-6    from [0:inf);      // A

    real temp_k, emission, dvbe, gain, vptat, code, tap, vtarget;

    analog begin
        temp_k = $temperature;

        // trim code
        code = 0.0;
        if (V(TRIM0, VSS) > 0.5 * V(VDD, VSS)) code = code + 1.0;
        if (V(TRIM1, VSS) > 0.5 * V(VDD, VSS)) code = code + 2.0;
        if (V(TRIM2, VSS) > 0.5 * V(VDD, VSS)) code = code + 4.0;
        if (V(TRIM3, VSS) > 0.5 * V(VDD, VSS)) code = code + 8.0;
        if (V(TRIM4, VSS) > 0.5 * V(VDD, VSS)) code = code + 16.0;
        if (V(TRIM5, VSS) > 0.5 * V(VDD, VSS)) code = code + 32.0;

        // PTAT core
        emission = nf * (1.0 + tnf * (temp_k - (tnom + `P_CELSIUS0))
                              + tnf2 * pow(temp_k - (tnom + `P_CELSIUS0), 2));
        dvbe     = emission * $vt(temp_k) * ln(ratio * (1.0 + area_error));
        gain     = core_gain * (1.0 + gain_tc1 * (temp_k - (tref + `P_CELSIUS0))
                                    + gain_tc2 * pow(temp_k - (tref + `P_CELSIUS0), 2));
        vptat    = gain * (dvbe + core_offset);

        // buffer and network
        tap     = tap_first - code * tap_step;
        vtarget = (vptat + buffer_offset) / tap;

        // first-order response and output resistance
        I(TARGET, VSS) <+ V(TARGET, VSS) - vtarget;
        I(TARGET, VSS) <+ tau * ddt(V(TARGET, VSS));
        I(VOUT, VSS)   <+ (V(VOUT, VSS) - V(TARGET, VSS)) / rout;

        // supply
        I(VDD, VSS) <+ idd;
    end
endmodule
