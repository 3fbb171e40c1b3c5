// autia receiver, behavioural: photocurrent in, differential voltage out
`include "constants.vams"
`include "disciplines.vams"

module autia(iin, outp, outn, vss, en, auto);
    inout iin, outp, outn, vss, en, auto;
    electrical iin, outp, outn, vss, en, auto;
    electrical sense, pole1, pole2, level;

    parameter real zt = 1.5e3 from (0:inf);        // differential transimpedance, Ohm
    parameter real f0 = 400e6 from (0:inf);        // pole pair's natural frequency, Hz
    parameter real q = 0.6 from (0:inf);           // pole pair's quality factor
    parameter real a3 = 0 from [0:inf);            // cubic compression, 1/V^2
    parameter real vos = 0;                        // differential output offset, V
    parameter real rin = 50 from (0:inf);          // input resistance, Ohm
    parameter real iref = 20e-6 from [0:inf);      // decision level, A
    parameter real in_psd = 0 from [0:inf);        // input noise current density, A^2/Hz
    parameter real vcm = 1.5;                      // output common mode, V
    parameter real vlogic = 0.6 from (0:inf);      // en and auto's threshold, V
    parameter real roff = 100 from (0:inf);        // iin's switch to vss in power-down, Ohm
    parameter real vpark = 3.3;                    // outn in power-down (outp at vss), V
    parameter real tau = 3e-6 from (0:inf);        // adaptive level's time constant, s
    parameter real ifloor = 8e-6 from [0:inf);     // adaptive level's floor, A
    parameter real iceiling = 230e-6 from (0:inf); // adaptive level's ceiling, A
    parameter real ipreset = 20e-6 from [0:inf);   // adaptive level held while fixed or off, A
    parameter real vos_loop = 0;                   // offset the adaptive loop leaves, V

    real w0, x, xmax, u, vd, on, adapt, ipd, rate, low, high, level_held;

    analog begin
        w0 = 2 * `M_PI * f0;

        // MODES
        // en and auto are smooth steps, so that the solver can follow a mode change.
        on = 0.5 * (1 + tanh((V(en, vss) - vlogic) / 0.02));
        adapt = on * 0.5 * (1 + tanh((V(auto, vss) - vlogic) / 0.02));

        // INPUT
        // In power-down iin is shorted to vss and the photocurrent returns there.
        I(iin, vss) <+ V(iin, vss) * (on / rin + (1 - on) / roff);
        ipd = -V(iin, vss) / rin;

        // SENSE
        // The photodiode draws its current out of iin. Internal nodes carry volts through unit
        // conductances, so V(sense) = zt * (Ipd - level) and the noise current appears as zt times
        // itself. The level is iref in fixed mode and V(level) / zt in adaptive mode.
        low = zt * ifloor;
        high = zt * iceiling;
        level_held = min(max(V(level), low), high);
        I(sense) <+ V(sense) - zt * ipd + (1 - adapt) * zt * iref + adapt * level_held;
        I(sense) <+ white_noise(zt * zt * in_psd, "input");

        // COMPRESSION
        // Held flat past the cubic's turning point, where its slope is already zero.
        x = V(sense);
        xmax = a3 > 0 ? 1 / sqrt(3 * a3) : 1e30;
        if (x > xmax)
            u = 2 * xmax / 3;
        else if (x < -xmax)
            u = -2 * xmax / 3;
        else
            u = x - a3 * x * x * x;

        // POLE PAIR
        // pole2 holds the first derivative over w0
        I(pole1) <+ ddt(V(pole1)) / w0 - V(pole2);
        I(pole2) <+ ddt(V(pole2)) / w0 + V(pole2) / q + V(pole1) - u;

        // ADAPTIVE LEVEL
        // tau dV(level)/dt = vd: the loop nulls the output's mean, up to vos_loop. The level stops
        // at its clamps, so that it does not wind up, and is held at ipreset while adapt is low.
        // The sense above reads the level clipped to its clamps, so a step past one is not seen.
        vd = V(pole1) + vos;
        rate = vd - vos_loop;
        if (V(level) >= high && rate > 0)
            rate = 0;
        if (V(level) <= low && rate < 0)
            rate = 0;
        I(level) <+ adapt * (tau * ddt(V(level)) - rate) + (1 - adapt) * (V(level) - zt * ipreset);

        // OUTPUT
        V(outp, vss) <+ on * (vcm + vd / 2);
        V(outn, vss) <+ on * (vcm - vd / 2) + (1 - on) * vpark;
    end
endmodule
