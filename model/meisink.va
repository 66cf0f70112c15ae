`include "constants.vams"
`include "disciplines.vams"

module meisink(RFIN, RFOUT, PD, VDD, VSS);
    inout RFIN, RFOUT, PD, VDD, VSS;
    electrical RFIN, RFOUT, PD, VDD, VSS;
    electrical input_mid, control, drain, drain_return, follower, follower_mid;
    electrical control_lag, drain_lag, wake_first, wake;

    // input network, series r, l and c
    parameter real rin = 50 from (0:inf);
    parameter real lin = 5n from (0:inf);
    parameter real cin = 1p from (0:inf);

    // core: gm (v + c3 w^3) into a parallel tank, w being v through an all-pass of time
    // constant tc3, which sets the phase of the cubic's products
    parameter real gm = 50m from [0:inf);
    parameter real c3 = 0;
    parameter real tc3 = 0 from [0:inf);
    parameter real rd = 300 from (0:inf);
    parameter real ld = 8n from (0:inf);
    parameter real cd = 0.5p from (0:inf);

    // follower: af (v + b3 w^3) of the drain voltage, clipped at vclip, then rout and cout
    parameter real af = 0.9;
    parameter real b3 = 0;
    parameter real tb3 = 0 from [0:inf);
    parameter real vclip = 0.6 from (0:inf);
    parameter real rout = 20 from (0:inf);
    parameter real cout = 10p from (0:inf);

    // input-referred noise, V^2/Hz at the input and A^2/Hz at the drain
    parameter real en2 = 0 from [0:inf);
    parameter real in2 = 0 from [0:inf);

    // supply current, running and powered down
    parameter real ion = 15m from [0:inf);
    parameter real ipd = 0 from [0:inf);

    // wake-up envelope
    parameter real tau = 100n from (0:inf);
    parameter real vswing = 20m from (0:inf);

    real run, envelope, vc, vd, wc, wd, core, drive;

    // The clip is of eighth order, whose knee follows the transistors' gain
    // through 1 dB of compression. At -25 dBm a tone the drive peaks near 0.4
    // vclip, where the clip's IM3 lies about 40 dB under the fitted cubics' at tt.
    analog function real soft_clip;
        input x, limit;
        real x, limit;
        soft_clip = x / pow(1 + pow(x / limit, 8), 0.125);
    endfunction

    analog begin
        // envelope: two first-order stages behind a smooth step of PD
        run = 1 / (1 + exp((V(PD, VSS) - 0.5 * V(VDD, VSS)) / vswing));
        I(wake_first) <+ tau * ddt(V(wake_first)) + V(wake_first) - run;
        I(wake) <+ tau * ddt(V(wake)) + V(wake) - V(wake_first);
        envelope = V(wake);

        // input network; the resistance is the noiseless real part of the input
        V(RFIN, input_mid) <+ rin * I(RFIN, input_mid) + white_noise(en2 * envelope * envelope, "input");
        V(input_mid, control) <+ lin * ddt(I(input_mid, control));
        I(control, VSS) <+ cin * ddt(V(control, VSS));

        // core into the drain tank, unclipped, because the transistors' drain
        // compresses by only 0.5 dB where RFOUT has compressed by 1.9 dB (-8 dBm, tt)
        vc = V(control, VSS);
        I(control_lag) <+ tc3 * ddt(V(control_lag)) + V(control_lag) - vc;
        wc = 2 * V(control_lag) - vc;
        core = envelope * gm * (vc + c3 * wc * wc * wc);
        I(drain, VSS) <+ core + V(drain, VSS) / rd + cd * ddt(V(drain, VSS));
        I(drain, VSS) <+ white_noise(in2 * envelope * envelope, "drain");
        V(drain, drain_return) <+ ld * ddt(I(drain, drain_return));
        V(drain_return, VSS) <+ 0;

        // follower, whose clip sets the compression
        vd = V(drain, VSS);
        I(drain_lag) <+ tb3 * ddt(V(drain_lag)) + V(drain_lag) - vd;
        wd = 2 * V(drain_lag) - vd;
        drive = envelope * soft_clip(af * (vd + b3 * wd * wd * wd), vclip);
        V(follower, VSS) <+ drive;
        I(follower, follower_mid) <+ V(follower, follower_mid) / rout;
        I(follower_mid, RFOUT) <+ cout * ddt(V(follower_mid, RFOUT));

        // supply
        I(VDD, VSS) <+ ipd + envelope * (ion - ipd);
    end
endmodule
