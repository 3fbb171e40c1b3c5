// autia receiver, behavioural: photocurrent in, differential voltage out
`include "constants.vams"
`include "disciplines.vams"

module autia(iin, outp, outn, vss);
    inout iin, outp, outn, vss;
    electrical iin, outp, outn, vss;
    electrical sense, pole1, pole2;

    parameter real zt = 1.5e3 from (0:inf);        // differential transimpedance, Ohm
    parameter real f0 = 400e6 from (0:inf);        // pole pair's natural frequency, Hz
    parameter real q = 0.6 from (0:inf);           // pole pair's quality factor
    parameter real a3 = 0 from [0:inf);            // cubic compression, 1/V^2
    parameter real vos = 0;                        // differential output offset, V
    parameter real rin = 50 from (0:inf);          // input resistance, Ohm
    parameter real iref = 20e-6 from [0:inf);      // decision level, A
    parameter real in_psd = 0 from [0:inf);        // input noise current density, A^2/Hz
    parameter real vcm = 1.5;                      // output common mode, V

    real w0, x, xmax, u, vd;

    analog begin
        w0 = 2 * `M_PI * f0;

        // INPUT
        I(iin, vss) <+ V(iin, vss) / rin;

        // SENSE
        // The photodiode draws its current out of iin. Internal nodes carry volts through unit
        // conductances, so V(sense) = zt * (Ipd - iref) and the noise current appears as zt times itself.
        I(sense) <+ V(sense) - zt * (-V(iin, vss) / rin - iref);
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

        // OUTPUT
        vd = V(pole1) + vos;
        V(outp, vss) <+ vcm + vd / 2;
        V(outn, vss) <+ vcm - vd / 2;
    end
endmodule
