// ----------------------------------------------------------------------------
// sasket.va    Sasket temperature-sensor macro, behavioural model
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"
`include "sasket_typ.vams"

module sasket(VDD, VSS, VOUT, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5);
    inout VDD, VSS, VOUT;
    input EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDD, VSS, VOUT, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical AWAKE, CTRL;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // bipolar pair
    parameter real ratio             = 8.0                         from (1.0:inf);
    parameter real area_error        = `SASKET_AREA_ERROR          from (-0.5:0.5);
    parameter real nf                = 1.018                       from (0.9:1.2);
    parameter real tnf               = `SASKET_TNF;                // 1/K
    parameter real tnf2              = `SASKET_TNF2;               // 1/K^2
    parameter real tnom              = 27.0;                       // C

    // core gain (I3/I1)(R2/R1) about tref
    parameter real core_gain         = `SASKET_CORE_GAIN           from (0:inf);
    parameter real gain_tc1          = `SASKET_GAIN_TC1;           // 1/K
    parameter real gain_tc2          = `SASKET_GAIN_TC2;           // 1/K^2
    parameter real tref              = 25.0;                       // C

    // offsets at the dVBE node and the buffer input, about tref
    parameter real core_offset       = `SASKET_CORE_OFFSET;        // V
    parameter real core_offset_tc1   = `SASKET_CORE_OFFSET_TC1;    // V/K
    parameter real core_offset_tc2   = `SASKET_CORE_OFFSET_TC2;    // V/K^2
    parameter real buffer_offset     = `SASKET_BUFFER_OFFSET;      // V
    parameter real buffer_offset_tc1 = `SASKET_BUFFER_OFFSET_TC1;  // V/K
    parameter real buffer_offset_tc2 = `SASKET_BUFFER_OFFSET_TC2;  // V/K^2

    // network: R_below / R_total at code 0 and its fall per code, about tref
    parameter real tap_first         = `SASKET_TAP_FIRST           from (0:1);
    parameter real tap_first_tc1     = `SASKET_TAP_FIRST_TC1;      // 1/K
    parameter real tap_first_tc2     = `SASKET_TAP_FIRST_TC2;      // 1/K^2
    parameter real tap_step          = `SASKET_TAP_STEP            from [0:0.01);
    parameter real tap_step_tc1      = `SASKET_TAP_STEP_TC1;       // 1/K
    parameter real tap_step_tc2      = `SASKET_TAP_STEP_TC2;       // 1/K^2

    // supply, about tref
    parameter real vdd_min           = `SASKET_VDD_MIN             from (0:inf);  // V
    parameter real vdd_min_tc1       = `SASKET_VDD_MIN_TC1;                       // V/K
    parameter real vdd_min_tc2       = `SASKET_VDD_MIN_TC2;                       // V/K^2
    parameter real vdd_soft          = 10e-3                       from (0:inf);  // V
    parameter real idd               = `SASKET_IDD                 from [0:inf);  // A
    parameter real idd_tc1           = `SASKET_IDD_TC1;                           // 1/K
    parameter real idd_tc2           = `SASKET_IDD_TC2;                           // 1/K^2
    parameter real idd_off           = `SASKET_IDD_OFF             from [0:inf);  // A

    // enable and trim pins, switching points as shares of VDD
    parameter real enable_trip       = `SASKET_ENABLE_TRIP         from (0:1);
    parameter real trim_trip         = `SASKET_TRIM_TRIP           from (0:1);
    parameter real logic_soft        = 5e-3                        from (0:inf);  // V

    // power-up and power-down
    parameter real tau_on            = `SASKET_TAU_ON              from (0:inf);  // s
    parameter real tau_off           = 0.5e-6                      from (0:inf);  // s
    parameter real roff              = 2e3                         from (0:inf);  // Ohm

    // output stage
    parameter real ugf               = `SASKET_UGF                 from (0:inf);  // Hz
    parameter real slew_rate         = `SASKET_SLEW_RATE           from (0:inf);  // V/s
    parameter real rout              = `SASKET_ROUT                from (0:inf);  // Ohm
    parameter real isource           = `SASKET_ISOURCE             from (0:inf);  // A
    parameter real isink             = `SASKET_ISINK               from (0:inf);  // A
    parameter real gain_dc           = 1e6                         from (1:inf);

    real temp_k, step, vdd, code, emission, dvbe, gain, offset_core, offset_buffer;
    real vptat, tap, vtarget, lowest, supply, enable, alive, rate;
    real error, bound, reach, excess, drive, current;

    analog function real level;
        input volts, threshold, soft;
        real volts, threshold, soft;
        level = 0.5 * (1.0 + tanh((volts - threshold) / soft));
    endfunction

    analog function real quadratic;
        input zero, first, second, step;
        real zero, first, second, step;
        quadratic = zero + first * step + second * step * step;
    endfunction

    analog begin
        temp_k = $temperature;
        step   = temp_k - (tref + `P_CELSIUS0);
        vdd    = max(V(VDD, VSS), 0.0);

        // trim code
        code = level(V(TRIM0, VSS), trim_trip * vdd, logic_soft)
             + level(V(TRIM1, VSS), trim_trip * vdd, logic_soft) * 2.0
             + level(V(TRIM2, VSS), trim_trip * vdd, logic_soft) * 4.0
             + level(V(TRIM3, VSS), trim_trip * vdd, logic_soft) * 8.0
             + level(V(TRIM4, VSS), trim_trip * vdd, logic_soft) * 16.0
             + level(V(TRIM5, VSS), trim_trip * vdd, logic_soft) * 32.0;

        // PTAT core
        emission = nf * (1.0 + tnf * (temp_k - (tnom + `P_CELSIUS0))
                              + tnf2 * pow(temp_k - (tnom + `P_CELSIUS0), 2));
        dvbe          = emission * $vt(temp_k) * ln(ratio * (1.0 + area_error));
        gain          = core_gain * quadratic(1.0, gain_tc1, gain_tc2, step);
        offset_core   = quadratic(core_offset, core_offset_tc1, core_offset_tc2, step);
        offset_buffer = quadratic(buffer_offset, buffer_offset_tc1, buffer_offset_tc2, step);
        vptat         = gain * (dvbe + offset_core);

        // buffer and network
        tap     = tap_first * quadratic(1.0, tap_first_tc1, tap_first_tc2, step)
                - code * tap_step * quadratic(1.0, tap_step_tc1, tap_step_tc2, step);
        vtarget = (vptat + offset_buffer) / tap;

        // supply and enable
        // The transition is centred four widths below vdd_min, so at vdd_min
        // VOUT lies within 0.04 % of its full-supply value.
        lowest = quadratic(vdd_min, vdd_min_tc1, vdd_min_tc2, step);
        supply = level(vdd, lowest - 4.0 * vdd_soft, vdd_soft);
        enable = level(V(EN, VSS), enable_trip * vdd, logic_soft);
        alive  = supply * enable;

        // power-up state, fast to fall
        rate = (alive > V(AWAKE, VSS)) ? 1.0 / tau_on : 1.0 / tau_off;
        I(AWAKE, VSS) <+ ddt(V(AWAKE, VSS)) * 1e-6;
        I(AWAKE, VSS) <+ (V(AWAKE, VSS) - alive) * rate * 1e-6;

        // buffer loop
        // The integrator's input is bounded to give the slew rate, and CTRL
        // is held within reach of VOUT so that a limited output does not
        // wind it up.
        error  = V(AWAKE, VSS) * vtarget - V(VOUT, VSS);
        bound  = slew_rate / (`M_TWO_PI * ugf);
        reach  = 2.0 * max(isource, isink) * rout + 0.1;
        excess = max(V(CTRL, VOUT) - reach, 0.0) + min(V(CTRL, VOUT) + reach, 0.0);
        I(CTRL, VSS) <+ ddt(V(CTRL, VSS)) / (`M_TWO_PI * ugf) * 1e-6;
        I(CTRL, VSS) <+ (V(CTRL, VSS) / gain_dc - bound * tanh(error / bound) + excess) * 1e-6;

        // output device, sourcing from VDD and sinking to VSS
        drive = V(CTRL, VOUT) / rout;
        if (drive > 0.0)
            I(VDD, VOUT) <+ alive * isource * tanh(drive / isource);
        else
            I(VOUT, VSS) <+ -alive * isink * tanh(drive / isink);

        // pull-down when off, and the supply current of the rest
        I(VOUT, VSS) <+ (1.0 - alive) * V(VOUT, VSS) / roff;
        current = idd * quadratic(1.0, idd_tc1, idd_tc2, step);
        I(VDD, VSS) <+ supply * (enable * current + (1.0 - enable) * idd_off);
    end
endmodule
