// EUCOS I channel: Gilbert cell and offset loop, behavioural

`include "constants.vams"
`include "disciplines.vams"

module eucos(rf, lo, lob, outp, outn, acq, gnd);
    inout rf, lo, lob, outp, outn, acq, gnd;
    electrical rf, lo, lob, outp, outn, acq, gnd;
    electrical hold;

    // input and conversion
    parameter real rin = 50 from (0:inf);
    parameter real gm = 20e-3 from (0:inf);
    parameter real aip3 = 0.3 from (0:inf);
    parameter real rlo = 50 from (0:inf);
    parameter real rlob = 1e6 from (0:inf);
    parameter real lo_gain = 0.5 from (0:inf);
    parameter real vsw = 52e-3 from (0:inf);

    // output
    parameter real r0 = 5e3 from (0:inf);
    parameter real c0 = 1e-12 from [0:inf);
    parameter real vcm = 2.1;
    parameter real rcm = 10 from (0:inf);

    // offset loop
    parameter real fu_normal = 40e3 from (0:inf);
    parameter real fu_acquire = 5e6 from (0:inf);
    parameter real int_gain = 1e3 from (0:inf);
    parameter real acq_mid = 1.65;
    parameter real acq_width = 0.15 from (0:inf);
    parameter real vos = 0;
    parameter real ios = 0;

    // integrator state scale: keeps its currents near those of the outputs
    localparam real chold = 1e-12;

    real vin, clip, y, s, mode, wu, wl, vdiff, vcom, isig, ifb;

    analog begin
        // matched input and its third-order term, held flat past the peak of the cubic
        I(rf, gnd) <+ V(rf, gnd) / rin;
        vin = V(rf, gnd);
        clip = aip3 / 2;
        if (vin > clip)
            y = aip3 / 3;
        else if (vin < -clip)
            y = -aip3 / 3;
        else
            y = vin - 4 * vin * vin * vin / (3 * aip3 * aip3);

        // quad switching
        // lob gets a weak path to ground, so the LO source can float as it does on the benches.
        I(lo, lob) <+ V(lo, lob) / rlo;
        I(lob, gnd) <+ V(lob, gnd) / rlob;
        s = tanh(lo_gain * V(lo, lob) / vsw);
        isig = gm * y * s + ios;

        // loop corner between normal and acquire, geometric in a smooth acq
        mode = 0.5 * (1 + tanh((V(acq, gnd) - acq_mid) / acq_width));
        wu = `M_TWO_PI * exp(ln(fu_normal) + mode * ln(fu_acquire / fu_normal));
        wl = `M_TWO_PI * fu_normal / int_gain;

        // leaky integrator on the differential output
        vdiff = V(outp, outn);
        I(hold, gnd) <+ chold * (ddt(V(hold, gnd)) + wl * V(hold, gnd) - wu * (vdiff - vos));
        ifb = V(hold, gnd) / r0;

        // loads, common-mode hold and the differential currents
        vcom = (V(outp, gnd) + V(outn, gnd)) / 2;
        I(outp, gnd) <+ vdiff / (2 * r0) + (vcom - vcm) / rcm + (ifb - isig) / 2 + c0 * ddt(V(outp, gnd));
        I(outn, gnd) <+ -vdiff / (2 * r0) + (vcom - vcm) / rcm - (ifb - isig) / 2 + c0 * ddt(V(outn, gnd));
    end
endmodule
