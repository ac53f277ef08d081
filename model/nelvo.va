`include "constants.vams"
`include "disciplines.vams"

module nelvo(VIN, VSS, VOUT, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RET);
    inout VIN, VSS, VOUT, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RET;
    electrical VIN, VSS, VOUT, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RET;
    electrical integ, gate;

    // Every parameter is an instance parameter so that one deck can hold many
    // parts; a model card still sets their defaults.

    // feedback ladder
    (*type="instance"*) parameter real ladder_units = 553 from (0:inf);
    (*type="instance"*) parameter real midscale_units = 237 from (0:inf);
    (*type="instance"*) parameter real shorted_units = 118 from [0:inf);
    (*type="instance"*) parameter real ladder_ohm = 408e3 from (0:inf);
    (*type="instance"*) parameter real trim_width = 0.01 from (0:inf);

    // output target, referred to the amplifier input
    (*type="instance"*) parameter real vos = 0;
    (*type="instance"*) parameter real vos_ret = 0;
    (*type="instance"*) parameter real line = 0;
    (*type="instance"*) parameter real tc1 = 0;
    (*type="instance"*) parameter real tc2 = 0;
    (*type="instance"*) parameter real rload = 0;
    (*type="instance"*) parameter real vin_nom = 1.8 from (0:inf);
    (*type="instance"*) parameter real tnom = 27;

    // amplifier output below VIN
    (*type="instance"*) parameter real drive0 = 0.8;
    (*type="instance"*) parameter real drive_log = 0;
    (*type="instance"*) parameter real drive_load = 0;
    (*type="instance"*) parameter real drive_vsd = 0;
    (*type="instance"*) parameter real drive_vsd_log = 0;
    (*type="instance"*) parameter real drive_temp = -3e-3;
    (*type="instance"*) parameter real drive_temp_log = 0;
    (*type="instance"*) parameter real drive_line = 0;
    (*type="instance"*) parameter real kpass = 0.3 from (0:inf);
    (*type="instance"*) parameter real i_ref = 1e-3 from (0:inf);
    (*type="instance"*) parameter real i_min = 0.4e-3 from (0:inf);
    (*type="instance"*) parameter real i_max = 12e-3 from (0:inf);
    (*type="instance"*) parameter real vsd_min = 0.01 from (0:inf);

    // amplifier gain at its rails
    (*type="instance"*) parameter real rail_top = 0 from [0:inf);
    (*type="instance"*) parameter real rail_bottom = 0.2 from [0:inf);
    (*type="instance"*) parameter real rail_width = 0.05 from (0:inf);
    (*type="instance"*) parameter real rail_ceiling = 2 from (0:inf);

    // load response
    (*type="instance"*) parameter real ispec = 0.4e-3 from (0:inf);
    (*type="instance"*) parameter real vslope = 0.07 from (0:inf);
    (*type="instance"*) parameter real gate_gain = 1 from (0:inf);
    (*type="instance"*) parameter real fu_light = 0.35e6 from (0:inf);
    (*type="instance"*) parameter real fu_heavy = 1.05e6 from (0:inf);
    (*type="instance"*) parameter real i_light = 0.5e-3 from (0:inf);
    (*type="instance"*) parameter real i_heavy = 10e-3 from (0:inf);
    (*type="instance"*) parameter real fgate = 15e6 from (0:inf);
    (*type="instance"*) parameter real dc_gain = 1e6 from (0:inf);
    (*type="instance"*) parameter real gnode = 1e-3 from (0:inf);

    real supply, bit4, bit3, bit2, bit1, bit0, code, retention, kept, beta_mid, dbeta, beta, ladder;
    real overdrive, ipass, iload, iclamp, logi, vsd, vsd_pos, dtemp, drive, level, rail;
    real target, error, wu;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // amplitude * exp(-distance / width), bounded smoothly by the ceiling
    // The bound keeps the target finite in deep dropout and above VIN, where an
    // unbounded exponential stalls Newton far from the solution.
    analog function real railterm;
        input amplitude, distance, width, ceiling;
        real amplitude, distance, width, ceiling, exponent;
        begin
            if (amplitude > 0) begin
                exponent = ln(amplitude) - distance / width;
                railterm = exp(exponent - 0.25 * softplus(4 * (exponent - ln(ceiling))));
            end else
                railterm = 0;
        end
    endfunction

    // x held smoothly within low and high
    analog function real within;
        input x, low, high, soft;
        real x, low, high, soft, raised;
        begin
            raised = low + soft * softplus((x - low) / soft);
            within = high - soft * softplus((high - raised) / soft);
        end
    endfunction

    analog begin
        supply = V(VIN, VSS);

        // trim code
        bit4 = 0.5 * (1 + tanh((V(TRIM4, VSS) - 0.5 * supply) / trim_width));
        bit3 = 0.5 * (1 + tanh((V(TRIM3, VSS) - 0.5 * supply) / trim_width));
        bit2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - 0.5 * supply) / trim_width));
        bit1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * supply) / trim_width));
        bit0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * supply) / trim_width));
        code = 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;

        // retention range
        retention = 0.5 * (1 + tanh((V(RET, VSS) - 0.5 * supply) / trim_width));
        kept = (ladder_units - retention * shorted_units) / ladder_units;

        // ladder ratio
        beta_mid = midscale_units / ladder_units;
        dbeta = 1 / ladder_units;
        beta = (beta_mid - (code - 16) * dbeta) / kept;
        ladder = ladder_ohm * kept;

        // pass current
        overdrive = softplus(V(gate) / vslope);
        ipass = ispec * overdrive * overdrive;

        // amplifier output level
        // The static law is fitted from 0.5 to 10 mA, so outside that range it
        // holds its end values, except for the triode term of the pass device.
        iload = ipass - V(VOUT, VSS) / ladder;
        iclamp = within(iload, i_min, i_max, 0.05 * i_min);
        logi = ln(iclamp / i_ref);
        vsd = V(VIN, VOUT);
        vsd_pos = 0.5 * (vsd + sqrt(vsd * vsd + vsd_min * vsd_min));
        dtemp = $temperature - `P_CELSIUS0 - tnom;
        drive = drive0 + drive_log * logi + drive_load * iclamp
                + (drive_vsd + drive_vsd_log * logi) * vsd
                + (drive_temp + drive_temp_log * logi) * dtemp
                + drive_line * (supply - vin_nom)
                + iload / (kpass * vsd_pos);
        level = supply - drive;

        // gain lost near the rails
        rail = railterm(rail_top, drive, rail_width, rail_ceiling) - railterm(rail_bottom, level, rail_width, rail_ceiling);

        // output target
        target = (V(VREF, VSS) + vos + retention * vos_ret + line * (supply - vin_nom) + tc1 * dtemp + tc2 * dtemp * dtemp
                  - rload * iload + rail) / beta;

        // loop
        error = target - V(VOUT, VSS);
        wu = `M_TWO_PI * (fu_light + (fu_heavy - fu_light) * (iclamp - i_light) / (i_heavy - i_light));
        // The internal nodes carry currents of the order of gnode. With a much
        // smaller scale the simulator's gmin would outweigh them while it steps
        // to the operating point.
        I(integ) <+ ddt(gnode / `M_TWO_PI / 1e6 * V(integ)) - gnode * wu / `M_TWO_PI / 1e6 * (error - V(integ) / dc_gain);
        I(gate) <+ gnode * (V(gate) - gate_gain * (V(integ) + error));
        I(gate) <+ ddt(gnode / (`M_TWO_PI * fgate) * V(gate));
        I(VIN, VOUT) <+ ipass;
        I(VOUT, VSS) <+ V(VOUT, VSS) / ladder;
    end
endmodule
