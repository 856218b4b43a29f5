// Behavioural model of ldo

`include "constants.vams"
`include "disciplines.vams"

module ldo(VIN, VOUT, GND, DVDD, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TRIM_MODE, VTARGET, CMP_CLK, CMP_OUT);
    inout VIN, VOUT, GND, DVDD, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TRIM_MODE, VTARGET, CMP_CLK, CMP_OUT;
    electrical VIN, VOUT, GND, DVDD, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TRIM_MODE, VTARGET, CMP_CLK, CMP_OUT;

    // soft-started reference, and the pass gate held as its source-gate voltage
    electrical refss, gate;

    // cascode node of the Cc path
    electrical cascode;

    // detector's slow and fast copies of VOUT, and both errors behind the driver's lag
    electrical detector, fastcopy, lagged, lagged_fast;

    // supply ripple and its two sections
    electrical supply_mean, supply_one, supply_two;

    // output against code
    parameter real g16 = 2.0 from (0:inf);
    parameter real lsb = 0.007 from [0:0.1);
    parameter real voff = 0.0;

    // pass device, I = is_p ln^2(1 + exp((Vsg - vt_p) / 2 n_p)) exp(lam (Vds - vds_fit))
    parameter real is_p = 2e-4 from (0:inf);
    parameter real vt_p = 0.6;
    parameter real n_p = 0.036 from (0:inf);
    parameter real lam = 0.0 from [0:inf);
    parameter real vds_fit = 2.1;

    // pass gate: whole capacitance, and its part to the drain
    parameter real cgate = 3e-12 from (0:inf);
    parameter real cm = 1e-12 from [0:inf);

    // error amplifier's low-frequency output current into the gate, and its output conductance
    // about the gate at the trim load, which sets the load regulation
    parameter real gm_ea = 50e-6 from (0:inf);
    parameter real iea_max = 7e-6 from (0:inf);
    parameter real goa = 0.0 from [0:inf);
    parameter real vsg_ref = 0.75;

    // Cc path: the capacitor into the cascode node, and the cascode's gm
    parameter real ccc = 6.5e-12 from [0:inf);
    parameter real gca = 0.6e-3 from (0:inf);

    // transient driver into the pass gate
    parameter real thp = 100e-9 from (0:inf);
    parameter real tdrv = 2e-9 from (0:inf);
    parameter real gdrv = 0.0 from [0:inf);
    parameter real gdrv2 = 0.0 from [0:inf);
    parameter real gup = 0.0 from [0:inf);
    parameter real vdz = 0.02 from [0:inf);
    parameter real vdzu = 0.02 from [0:inf);
    parameter real vsoft = 5e-3 from (0:inf);
    parameter real kfast = 0.0 from [0:inf);
    parameter real tfast = 5e-9 from (0:inf);
    parameter real idmax = 1e-3 from (0:inf);

    // supply path, ripple into the pass current: gs (1 + s/wz1)(1 + s/wz2) / (1 + s/wp1)(1 + s/wp2)
    parameter real gs = 0.0;
    parameter real fz1 = 1e5 from (0:inf);
    parameter real fp1 = 1e5 from (0:inf);
    parameter real fz2 = 1e6 from (0:inf);
    parameter real fp2 = 1e6 from (0:inf);
    parameter real fmean = 10 from (0:inf);

    // disabled state and soft start
    parameter real roff = 10e3 from (0:inf);
    parameter real tss = 2.5e-6 from (0:inf);
    parameter real goff = 1e-6 from (0:inf);

    // logic pins
    parameter real vlogic = 0.02 from (0:inf);
    parameter real vdecide = 1e-3 from (0:inf);
    parameter real rcmp = 1e3 from (0:inf);

    real vd, en, code, gain, target, vsg, arg, charge, ipass, error, iea, verror, vfast, under, over, idrive, rest, icc, ripple, low;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 0.5 * (1.0 + tanh((v - threshold) / width));
        end
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            softplus = max(x, 0.0) + width * ln(1.0 + exp(-abs(x) / width));
        end
    endfunction

    analog begin
        // enable and code from the logic pins
        vd = V(DVDD, GND);
        en = level(V(EN, GND), 0.5 * vd, vlogic);
        code = 16.0 * level(V(TRIM4, GND), 0.5 * vd, vlogic)
             + 8.0 * level(V(TRIM3, GND), 0.5 * vd, vlogic)
             + 4.0 * level(V(TRIM2, GND), 0.5 * vd, vlogic)
             + 2.0 * level(V(TRIM1, GND), 0.5 * vd, vlogic)
             + level(V(TRIM0, GND), 0.5 * vd, vlogic);

        // soft-started reference, discharged while disabled
        I(refss) <+ V(refss) - en * V(VREF, GND) + tss * ddt(V(refss));

        // pass current from the source-gate voltage
        vsg = V(gate);
        arg = (vsg - vt_p) / (2.0 * n_p);
        charge = softplus(arg, 1.0);
        ipass = is_p * charge * charge * exp(lam * (V(VIN, VOUT) - vds_fit));

        // error amplifier, its error taken at the divider tap
        gain = g16 * (1.0 + lsb * (code - 16.0));
        target = V(refss) * gain + en * voff;
        error = target - V(VOUT, GND);
        iea = iea_max * tanh((gm_ea * error / gain - goa * (vsg - vsg_ref)) / iea_max);

        // Cc path, the cascode node lagging VOUT by ccc / gca
        I(cascode) <+ ccc * ddt(V(cascode)) - ccc * ddt(V(VOUT, GND)) + gca * V(cascode);
        icc = -gca * V(cascode);

        // driver error, VOUT against its own high-passed copy, with the fast branch on the pull-down side
        I(detector) <+ V(detector) - V(VOUT, GND) + thp * ddt(V(detector));
        I(fastcopy) <+ V(fastcopy) - V(VOUT, GND) + tfast * ddt(V(fastcopy));
        verror = V(detector) - V(VOUT, GND);
        vfast = verror + kfast * (V(fastcopy) - V(VOUT, GND));

        // both errors delayed, then the pull-down beyond the dead zone less the pull-up, limited
        I(lagged_fast) <+ V(lagged_fast) - vfast + tdrv * ddt(V(lagged_fast));
        I(lagged) <+ V(lagged) - verror + tdrv * ddt(V(lagged));
        under = softplus(V(lagged_fast) - vdz, vsoft);
        over = softplus(-V(lagged) - vdzu, vsoft);
        idrive = gdrv * under + gdrv2 * under * under - gup * over - gdrv2 * over * over;

        // take off the resting current of the soft dead zone, so the driver is silent at rest
        under = softplus(-vdz, vsoft);
        over = softplus(-vdzu, vsoft);
        rest = gdrv * under + gdrv2 * under * under - gup * over - gdrv2 * over * over;
        idrive = idmax * tanh((idrive - rest) / idmax);

        // Gate charge. Pull-down currents raise the source-gate voltage, and a fall of VOUT
        // pulls the gate down through the gate-drain capacitance. Disabled, the gate goes to VIN.
        I(gate) <+ cgate * ddt(V(gate)) + cm * ddt(V(VOUT, GND)) - en * (iea + idrive + icc) + (1.0 - en) * goff * V(gate);

        // supply ripple above fmean, through the two fitted sections
        I(supply_mean) <+ V(supply_mean) - V(VIN, GND) + ddt(V(supply_mean)) / (`M_TWO_PI * fmean);
        ripple = V(VIN, GND) - V(supply_mean);
        I(supply_one) <+ V(supply_one) + ddt(V(supply_one)) / (`M_TWO_PI * fp1) - ripple - ddt(ripple) / (`M_TWO_PI * fz1);
        I(supply_two) <+ V(supply_two) + ddt(V(supply_two)) / (`M_TWO_PI * fp2)
                         - V(supply_one) - ddt(V(supply_one)) / (`M_TWO_PI * fz2);

        // pass stage into VOUT, with the currents of the Cc path and the gate-drain capacitance
        I(VIN, VOUT) <+ en * (ipass + gs * V(supply_two));
        I(VOUT, GND) <+ ccc * ddt(V(VOUT, GND) - V(cascode)) + cm * ddt(V(VOUT, GND) + V(gate));

        // output pulled down while disabled
        I(VOUT, GND) <+ (1.0 - en) * V(VOUT, GND) / roff;

        // untimed trim comparator
        low = level(V(VTARGET, GND) - V(VOUT, GND) * (1.0 - 0.5 * lsb), 0.0, vdecide);
        I(CMP_OUT, GND) <+ (V(CMP_OUT, GND) - low * vd) / rcmp;
    end
endmodule
