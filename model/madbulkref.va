// madbulkref: behavioural model of the bandgap reference macro
`include "constants.vams"
`include "disciplines.vams"

module madbulkref(VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
    inout VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical VDD, VSS, VREF, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical en;

    // core: VEB of Q1 in the Tsividis form, referred to t0
    parameter real t0 = 300.15;
    parameter real veb0 = 0.70;
    parameter real vg0 = 1.15;
    parameter real xti = 3.0;

    // PTAT term: dVBE = VT (lnn0 + lnn1 (T - t0)), ln 8 for ideal units
    parameter real lnn0 = 2.0794;
    parameter real lnn1 = 0.0;

    // resistors: R2 at the trim's centre code 16, its step a code, R1 and R3
    parameter real r1 = 60.6e3;
    parameter real r2c = 487e3;
    parameter real ru = 1.9e3;
    parameter real r3 = 277e3;

    // offset of the amplifier at N1 - N2, vos0 + vos1 (T - t0), and N1's share of VA
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real alpha = 0.31;

    // line: relative change of VREF a volt of supply about vdd0
    parameter real kline = 0.0;
    parameter real vdd0 = 1.2;

    // start-up: the loop comes up above von, and settles with tau
    parameter real von = 0.9;
    parameter real tau = 3e-6;

    // trim pins: threshold at half the supply, open pins pulled to code 16
    parameter real rpull = 1e6;

    real T, vt, veb, dvbe, vos, code, r2, vdd, target, on;
    real b0, b1, b2, b3, b4;

    analog begin
        T = $temperature;
        vt = `P_K * T / `P_Q;
        vdd = V(VDD, VSS);

        // code from the pins
        b0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * vdd) / 0.02));
        b1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * vdd) / 0.02));
        b2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - 0.5 * vdd) / 0.02));
        b3 = 0.5 * (1 + tanh((V(TRIM3, VSS) - 0.5 * vdd) / 0.02));
        b4 = 0.5 * (1 + tanh((V(TRIM4, VSS) - 0.5 * vdd) / 0.02));
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4;
        I(TRIM0, VSS) <+ V(TRIM0, VSS) / rpull;
        I(TRIM1, VSS) <+ V(TRIM1, VSS) / rpull;
        I(TRIM2, VSS) <+ V(TRIM2, VSS) / rpull;
        I(TRIM3, VSS) <+ V(TRIM3, VSS) / rpull;
        I(TRIM4, VDD) <+ V(TRIM4, VDD) / rpull;

        // core and output
        veb = vg0 - (vg0 - veb0) * T / t0 - xti * vt * ln(T / t0);
        dvbe = vt * (lnn0 + lnn1 * (T - t0));
        vos = vos0 + vos1 * (T - t0);
        r2 = r2c + (code - 16) * ru;
        target = (r3 / r2) * veb + (r3 / r1) * (dvbe - vos / alpha);
        target = target * (1 + kline * (vdd - vdd0));

        // start-up: a first-order lag behind the supply's detection
        on = 0.5 * (1 + tanh((vdd - von) / 0.01));
        I(en) <+ V(en) - on;
        I(en) <+ tau * ddt(V(en));

        // VREF through R3, as the macro drives its bus
        I(VSS, VREF) <+ V(en) * target / r3;
        I(VREF, VSS) <+ V(VREF, VSS) / r3;
    end
endmodule
