// Behavioural 8 GHz oscillator and divider chain, in excess phase against 32 times the reference.

`include "constants.vams"
`include "disciplines.vams"

module canlock_oscillator(vctrl, inj, phase, fb, fbq);
    input vctrl, inj;
    inout phase;
    output fb, fbq;
    electrical vctrl, inj, phase, fb, fbq;

    // FREQUENCY PLAN
    parameter real fref = 250e6;
    parameter real ratio = 32;

    // TUNING, f = f0 + f1*x + f2*x^2 + f3*x^3 with x = vctrl - vfit
    parameter real vfit = 0.6;
    parameter real f0 = 8e9;
    parameter real f1 = 700e6;
    parameter real f2 = 0;
    parameter real f3 = 0;

    // INJECTION
    parameter real kinj = 0;           // pull in rad/s per volt of overdrive
    parameter real vt = 0.9;           // gate level where the injection pair starts to conduct
    parameter real vs = 0.02;          // softness of that knee
    parameter real gamma = 0;          // lock-point offset, rad at twice the oscillator phase

    // DIVIDERS
    parameter real delay_fb = 460e-12;     // tank zero crossing to fb at half swing
    parameter real delay_fbq = 500e-12;
    parameter real slot_fb = 0;            // rad of fb phase, picks the tank cycle that fb follows
    parameter real slot_fbq = 0;
    parameter real vhigh = 1.2;
    parameter real sharp = 50;             // sets the edge rate of fb and fbq
    parameter real rout = 500;

    // STATE
    // The phase node is a 1 nF integrator, so the state stays well above the charge tolerance.
    parameter real cstate = 1e-9;
    parameter real phase0 = 0;

    real wnom, theta, overdrive, conduct, rate, psi;

    analog begin
        wnom = 2 * `M_PI * ratio * fref;
        rate = 2 * `M_PI * (f0 + f1 * (V(vctrl) - vfit) + f2 * pow(V(vctrl) - vfit, 2)
                            + f3 * pow(V(vctrl) - vfit, 3)) - wnom;

        // pull of the short toward a zero crossing, both crossings alike
        theta = wnom * $abstime + V(phase);
        overdrive = (V(inj) - vt) / vs;
        if (overdrive > 30)
            conduct = vs * overdrive;
        else
            conduct = vs * ln(1 + exp(overdrive));
        rate = rate - kinj * conduct * sin(2 * theta + gamma);

        // The rate starts with the transient, and the operating point holds the phase at phase0
        // through a firm leak. In the transient the leak drifts the phase by under 1e-6 of its
        // excess a second.
        if ($abstime > 0) begin
            I(phase) <+ -cstate * rate;
            I(phase) <+ 1e-6 * cstate * (V(phase) - phase0);
        end else
            I(phase) <+ 1e3 * cstate * (V(phase) - phase0);
        I(phase) <+ ddt(cstate * V(phase));

        psi = (wnom * ($abstime - delay_fb) + V(phase)) / ratio + slot_fb;
        I(fb) <+ (V(fb) - 0.5 * vhigh * (1 + tanh(sharp * sin(psi)))) / rout;
        psi = (wnom * ($abstime - delay_fbq) + V(phase)) / (4 * ratio) + slot_fbq;
        I(fbq) <+ (V(fbq) - 0.5 * vhigh * (1 + tanh(sharp * sin(psi)))) / rout;
    end
endmodule
