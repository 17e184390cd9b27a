// klomixcore behavioural model: tee-padded micromixer, quad and IF stage as equations.
// Every parameter but the enable's is measured on the transistors at the corner in use
// (klomix/model.py).
//
// The cubic k3 is measured with the LO held, so the model's intercept holds at the LO drive
// of its bench, 0.4 V peak-to-peak a pin. The transistors' IIP3 rises with the LO level
// (4.4 to 5.7 dB from 0.1 to 0.8 V peak-to-peak, doc/sweep_lo.rst) and the model's does not.

`include "constants.vams"
`include "disciplines.vams"

module klomixcore_va(vcc, gnd, en, rfin, lop, lon, ifp, ifn);
    inout vcc, gnd, en, rfin, lop, lon, ifp, ifn;
    electrical vcc, gnd, en, rfin, lop, lon, ifp, ifn;
    electrical noise_in, load;

    // rf input and rf stage
    parameter real rin = 50.0 from (0:inf);
    parameter real gm = 40e-3 from (0:inf);
    parameter real noise_density = 1.5e-9 from [0:inf);

    // lo port, lo buffer and quad
    parameter real rlo = 5e3 from (0:inf);
    parameter real clo = 50e-15 from [0:inf);
    parameter real vlocm = 2.0;
    parameter real lo_gain = 1.0 from (0:inf);
    parameter real lo_amplitude = 0.3 from (0:inf);
    parameter real vsw = 0.052 from (0:inf);

    // if load and followers
    parameter real rl = 500.0 from (0:inf);
    parameter real pole = 280e6 from (0:inf);
    parameter real follower_gain = 0.9 from (0:inf);
    parameter real k3 = 0.0;
    parameter real vocm = 1.5;
    // output resistance of each follower, half the differential
    parameter real rout = 30.0 from (0:inf);

    // supply and enable
    parameter real idd = 5e-3 from [0:inf);
    parameter real en_threshold = 0.6;
    parameter real en_width = 0.05 from (0:inf);

    real on, irf, vlo, switch, cl, vload, vpeak, vout;

    analog begin
        on = 0.5*(1.0 + tanh((V(en, gnd) - en_threshold)/en_width));

        // input resistance, and the input-referred noise as a voltage on a 1 ohm node
        I(rfin, gnd) <+ V(rfin, gnd)/rin;
        I(noise_in, gnd) <+ V(noise_in, gnd);
        I(noise_in, gnd) <+ white_noise(noise_density*noise_density, "input");

        // rf stage
        irf = on*gm*(V(rfin, gnd) + V(noise_in, gnd));

        // lo pins, then the buffer's limiting gain to the quad bases
        I(lop, gnd) <+ (V(lop, gnd) - vlocm)/rlo + ddt(clo*V(lop, gnd));
        I(lon, gnd) <+ (V(lon, gnd) - vlocm)/rlo + ddt(clo*V(lon, gnd));
        vlo = lo_amplitude*tanh(lo_gain*V(lop, lon)/lo_amplitude);

        // quad
        switch = tanh(vlo/vsw);

        // if load with its pole, differential across load and gnd
        cl = 1.0/(2.0*`M_PI*rl*pole);
        I(load, gnd) <+ V(load, gnd)/rl + ddt(cl*V(load, gnd)) - irf*switch;

        // if swing compressed as v + k3 v^3, held at its peak beyond the turning point
        vload = V(load, gnd);
        if (k3 < 0.0) begin
            vpeak = 1.0/sqrt(-3.0*k3);
            if (vload > vpeak)
                vload = vpeak;
            else if (vload < -vpeak)
                vload = -vpeak;
        end
        vout = follower_gain*(vload + k3*vload*vload*vload);

        // followers
        I(ifp, gnd) <+ (V(ifp, gnd) - on*(vocm + 0.5*vout))/rout;
        I(ifn, gnd) <+ (V(ifn, gnd) - on*(vocm - 0.5*vout))/rout;

        I(vcc, gnd) <+ on*idd;
    end
endmodule
