// Behavioural model of ldo

`include "constants.vams"
`include "disciplines.vams"

module ldo(VIN, VOUT, GND, DVDD, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TRIM_MODE, VTARGET, CMP_CLK, CMP_OUT);
    inout VIN, VOUT, GND, DVDD, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TRIM_MODE, VTARGET, CMP_CLK, CMP_OUT;
    electrical VIN, VOUT, GND, DVDD, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TRIM_MODE, VTARGET, CMP_CLK, CMP_OUT;

    // reference, amplifier command, second-pole state and pass current in mA
    electrical refss, command, drive, pass;

    // detector's slow and fast copies of VOUT, driver current in uA and the gate's share of the pass control
    electrical detector, fastcopy, lagged, lagged_fast, driver, charge;

    // VOUT behind the cascode, and VOUT below the handover
    electrical cascode, handed;

    // output against code
    parameter real g16 = 2.0 from (0:inf);
    parameter real lsb = 0.007 from [0:0.1);
    parameter real voff = 0.0;

    // load regulation
    parameter real rout = 0.0;

    // regulation loop crossover
    parameter real fu = 0.5e6 from (0:inf);

    // pass transconductance against pass current
    parameter real gm0 = 1e-3 from (0:inf);
    parameter real gmax = 20e-3 from [0:inf);
    parameter real ic = 1e-3 from (0:inf);

    // second pole against pass current
    parameter real p2_0 = 20e6 from (0:inf);
    parameter real kp2 = 3e9;
    parameter real p2_min = 1e6 from (0:inf);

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
    parameter real fhand = 50e3 from (0:inf);

    // pass gate capacitance and the pass device's own gm law
    parameter real cgate = 2e-12 from (0:inf);
    parameter real gp_vt = 0.05 from (0:inf);
    parameter real gp_is = 1e-3 from (0:inf);

    // cascode Miller path into the gate
    parameter real ccc = 0.0 from [0:inf);
    parameter real tcas = 1e-9 from (0:inf);

    // supply feed-through
    parameter real kft = 0.0;

    // disabled state and soft start
    parameter real roff = 10e3 from (0:inf);
    parameter real tss = 2.5e-6 from (0:inf);

    // logic pins
    parameter real vlogic = 0.02 from (0:inf);
    parameter real vdecide = 1e-3 from (0:inf);
    parameter real rcmp = 1e3 from (0:inf);

    real vd, en, verror, vfast, gm_cc, share, follow, rest, under, over, idrive, ifloor, gm_pass, gm_path, lift, code, gain, target, error, ipass, g, c, arg, excess, x_of_i, w2, low;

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

        // target and error
        gain = g16 * (1.0 + lsb * (code - 16.0));
        target = V(refss) * gain + en * voff;
        ipass = 1e-3 * V(pass);
        error = target - rout * ipass - V(VOUT, GND);

        // driver error, VOUT against its own high-passed copy
        I(detector) <+ V(detector) - V(VOUT, GND) + thp * ddt(V(detector));
        verror = V(detector) - V(VOUT, GND);

        // fast branch of the pull-down detector
        I(fastcopy) <+ V(fastcopy) - V(VOUT, GND) + tfast * ddt(V(fastcopy));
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
        idrive = idrive - rest;
        idrive = idmax * tanh(idrive / idmax);
        I(driver) <+ V(driver) - 1e6 * en * idrive;

        // gate slew times the pass gm, taken into the command through the fast path's gm
        ifloor = 0.5 * (1e-3 * V(pass) + sqrt(1e-6 * V(pass) * V(pass) + 1e-12));
        gm_pass = 2.0 * ifloor / (gp_vt * (1.0 + sqrt(1.0 + 4.0 * ifloor / gp_is)));
        gm_path = gm0 + gmax * ifloor / (ifloor + ic);
        lift = gm_pass / gm_path * 1e-6 * V(driver) / cgate;

        // The Cc path takes over the fast path's proportional part up to its own gm, gm_pass Cc / C_gate,
        // so the two never give more than the drain loop's gm between them.
        I(cascode) <+ V(cascode) - V(VOUT, GND) + tcas * ddt(V(cascode));
        I(handed) <+ V(handed) - V(VOUT, GND) + ddt(V(handed)) / (`M_TWO_PI * fhand);
        gm_cc = gm_pass * ccc / cgate;
        share = 0.5 * (gm_cc + gm_path - sqrt(pow(gm_cc - gm_path, 2) + pow(0.05 * gm_path, 2))) / gm_path;
        share = max(share, 0.0);
        follow = share * (V(VOUT, GND) - V(handed));
        lift = lift - en * share * ddt(V(cascode));

        // The driver's charge acts on the pass control directly, not through the second pole, because
        // the driver drives the gate itself. It is handed to the regulation integrator at fhand.
        I(charge) <+ ddt(V(charge)) / (`M_TWO_PI * fhand) - lift / (`M_TWO_PI * fhand) + V(charge);

        // regulation loop integrator, relaxed to ground while disabled
        I(command) <+ ddt(V(command)) / (`M_TWO_PI * fu) - en * error + (1.0 - en) * V(command);

        // second pole that follows the pass current, with the supply fed through to the pass control
        w2 = `M_TWO_PI * (p2_0 + kp2 * ipass);
        w2 = 0.5 * (w2 + sqrt(w2 * w2 + pow(`M_TWO_PI * p2_min, 2)));
        I(drive) <+ V(drive) - (V(command) - V(VOUT, GND) + follow + kft * V(VIN, GND)) + ddt(V(drive)) / w2;

        // pass characteristic x(I), whose slope is 1 / gm(I) with gm = gm0 + gmax I / (I + ic)
        g = gm0 + gmax;
        c = gm0 * ic;
        arg = (g * ipass + c) / c;
        arg = 0.5 * (arg + sqrt(arg * arg + 1e-6));
        x_of_i = ipass / g + (ic - c / g) / g * ln(arg);
        I(pass) <+ 1e3 * gm0 * (x_of_i - V(drive) - V(charge));

        // pass stage into VOUT
        I(VIN, VOUT) <+ en * ipass;

        // output pulled down while disabled
        I(VOUT, GND) <+ (1.0 - en) * V(VOUT, GND) / roff;

        // untimed trim comparator
        low = level(V(VTARGET, GND) - V(VOUT, GND) * (1.0 - 0.5 * lsb), 0.0, vdecide);
        I(CMP_OUT, GND) <+ (V(CMP_OUT, GND) - low * vd) / rcmp;
    end
endmodule
