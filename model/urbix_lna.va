// Urbix LNA, behavioural two-port with enable, for OpenVAF and ngspice (OSDI)
`include "constants.vams"
`include "disciplines.vams"

module urbix_lna(rfin, rfout, vcc, vss, en);
    inout rfin, rfout, vcc, vss, en;
    electrical rfin, rfout, vcc, vss, en;
    electrical nin, nres, x, xl, tank, ol, w, r;
    branch (nin, nres) series;

    // input match: pad C in shunt, then series R, L and C to ground
    parameter real cpin = 40e-15 from [0:inf);
    parameter real rin = 50 from (0:inf);
    parameter real lin = 0.4e-9 from (0:inf);
    parameter real cin = 80e-15 from (0:inf);

    // gain: a band-pass response of the series current, then a levelling cubic loss and a hard clip
    parameter real rt = 50 from (0:inf);
    parameter real f0 = 28e9 from (0:inf);
    parameter real q = 1 from (0:inf);
    parameter real gm = 0.1 from [0:inf);
    parameter real vsat = 0.1 from (0:inf);
    parameter real soft = 0 from [0:1);
    parameter real vsoft = 0.1 from (0:inf);

    // output: parallel G, C and L tank behind a series blocking C
    parameter real cb = 0.25e-12 from (0:inf);
    parameter real gout = 10e-3 from (0:inf);
    parameter real cout = 0.1e-12 from (0:inf);
    parameter real lout = 0.3e-9 from (0:inf);

    // noise densities: voltage in series with rfin, flat and rising as f^2 from fnoise, and current into the tank
    parameter real vn2 = 0 from [0:inf);
    parameter real vnr2 = 0 from [0:inf);
    parameter real fnoise = 28e9 from (0:inf);
    parameter real in2 = 0 from [0:inf);

    // wake-up and supply
    parameter real tau = 5e-9 from (0:inf);
    parameter real ven = 50e-3 from (0:inf);
    parameter real icc_on = 8e-3 from [0:inf);
    parameter real icc_off = 5e-6 from [0:inf);

    // supply current under drive, from the mean square of the limiter's output
    parameter real idrive = 0 from [0:inf);
    parameter real rdrive = 1e-3 from (0:inf);
    parameter real taudrive = 0.2e-9 from (0:inf);

    real cx, lx, drive, on, square, u, z, y;

    analog begin
        // Resonator in x and xl at 1 ohm: xl is a gyrator, so its node voltage is the
        // inductor's current and no branch current or integral is needed.
        cx = q / (`M_TWO_PI * f0);
        lx = 1 / (q * `M_TWO_PI * f0);

        // input
        // The rising part is the first stage's collector noise referred to the input through
        // a current gain that falls as 1/f. flicker_noise with exponent -2 gives its f^2.
        V(rfin, nin) <+ white_noise(vn2, "input") + flicker_noise(vnr2 / (fnoise * fnoise), -2, "rising");
        I(nin, vss) <+ ddt(cpin * V(nin, vss));
        V(series) <+ rin * I(series) + ddt(lin * I(series));
        I(nres, vss) <+ ddt(cin * V(nres, vss));

        // band-pass
        I(x) <+ -rt * I(series) + V(x) + ddt(cx * V(x)) + V(xl);
        I(xl) <+ -V(x) + ddt(lx * V(xl));

        // wake-up state, 0 off and 1 on
        drive = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vcc, vss)) / ven));
        I(w) <+ V(w) - drive + ddt(tau * V(w));
        on = V(w);

        // limiter: a cubic loss that levels off at soft, then u / (1 + (u/vsat)^6)^(1/6)
        square = (V(x) / vsoft) * (V(x) / vsoft);
        u = V(x) * (1 - soft * square / pow(1 + square * square * square, 1.0 / 3));
        z = (u / vsat) * (u / vsat);
        y = on * u / pow(1 + z * z * z, 1.0 / 6);

        // output tank, same gyrator for lout
        I(tank, vss) <+ -gm * y;
        I(tank, vss) <+ gout * V(tank, vss) + ddt(cout * V(tank, vss)) + V(ol);
        I(ol) <+ -V(tank, vss) + ddt(lout * V(ol));
        I(tank, vss) <+ white_noise(in2, "output");
        I(tank, rfout) <+ ddt(cb * V(tank, rfout));

        // supply, with a first-order detector of y squared over rdrive in r
        I(r) <+ V(r) - y * y / rdrive + ddt(taudrive * V(r));
        I(vcc, vss) <+ icc_off + (icc_on - icc_off) * on + idrive * (sqrt(1 + max(V(r), 0)) - 1);
    end
endmodule
