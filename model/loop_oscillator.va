// Behavioural oscillator of the loop model: band bank, injection pulse and dividers, in excess phase.

`include "constants.vams"
`include "disciplines.vams"

module canlock_loop_oscillator(vctrl, band2, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0,
                               inj_en, phase, inj, fb, fbq);
    input vctrl, band2, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0, inj_en;
    inout phase;
    output inj, fb, fbq;
    electrical vctrl, band2, band1, band0, trim5, trim4, trim3, trim2, trim1, trim0, inj_en;
    electrical phase, inj, fb, fbq;

    // FREQUENCY PLAN
    parameter real fref = 250e6;
    parameter real ratio = 32;
    parameter real vlogic = 1.2;         // level of the code inputs

    // BANDS, f = f0 + f1*x + f2*x^2 + f3*x^3 with x = vctrl - vmid, one cubic a band
    parameter real vmid = 0.6;
    parameter real vlowest = 0.3;        // fitted window, the tuning is held flat outside it
    parameter real vhighest = 0.9;
    parameter real b0f0 = 7.2e9;
    parameter real b0f1 = 700e6;
    parameter real b0f2 = 0;
    parameter real b0f3 = 0;
    parameter real b1f0 = 7.4e9;
    parameter real b1f1 = 700e6;
    parameter real b1f2 = 0;
    parameter real b1f3 = 0;
    parameter real b2f0 = 7.6e9;
    parameter real b2f1 = 700e6;
    parameter real b2f2 = 0;
    parameter real b2f3 = 0;
    parameter real b3f0 = 7.8e9;
    parameter real b3f1 = 700e6;
    parameter real b3f2 = 0;
    parameter real b3f3 = 0;
    parameter real b4f0 = 8.0e9;
    parameter real b4f1 = 700e6;
    parameter real b4f2 = 0;
    parameter real b4f3 = 0;
    parameter real b5f0 = 8.2e9;
    parameter real b5f1 = 700e6;
    parameter real b5f2 = 0;
    parameter real b5f3 = 0;
    parameter real b6f0 = 8.4e9;
    parameter real b6f1 = 700e6;
    parameter real b6f2 = 0;
    parameter real b6f3 = 0;
    parameter real b7f0 = 8.6e9;
    parameter real b7f1 = 700e6;
    parameter real b7f2 = 0;
    parameter real b7f3 = 0;

    // INJECTION PULSE
    parameter real line = 0.5e-9;        // reference edge to pulse middle at code 0
    parameter real step = 3e-12;         // delay a trim code
    parameter real sharpness = 1400;     // bump exp(k*(cos - 1)) over the reference phase
    parameter real vlow = 0;
    parameter real vpeak = 1.2;
    parameter real kinj = 0;
    parameter real vt = 0.9;
    parameter real vs = 0.025;
    parameter real gamma = 0;

    // DIVIDERS
    parameter real delay_fb = 460e-12;
    parameter real delay_fbq = 500e-12;
    parameter real slot_fb = 0;
    parameter real slot_fbq = 0;
    parameter real sharp = 50;
    parameter real rout = 300;

    // STATE
    parameter real cstate = 1e-9;
    parameter real phase0 = 0;

    real wnom, theta, band, code, c0, c1, c2, c3, x, rate, delay, bump, level, overdrive, conduct, psi;

    analog begin
        wnom = 2 * `M_PI * ratio * fref;

        // band and trim codes from their logic levels
        band = (V(band0) > vlogic / 2) + 2 * (V(band1) > vlogic / 2) + 4 * (V(band2) > vlogic / 2);
        code = (V(trim0) > vlogic / 2) + 2 * (V(trim1) > vlogic / 2) + 4 * (V(trim2) > vlogic / 2)
               + 8 * (V(trim3) > vlogic / 2) + 16 * (V(trim4) > vlogic / 2) + 32 * (V(trim5) > vlogic / 2);
        case (band)
            0: begin c0 = b0f0; c1 = b0f1; c2 = b0f2; c3 = b0f3; end
            1: begin c0 = b1f0; c1 = b1f1; c2 = b1f2; c3 = b1f3; end
            2: begin c0 = b2f0; c1 = b2f1; c2 = b2f2; c3 = b2f3; end
            3: begin c0 = b3f0; c1 = b3f1; c2 = b3f2; c3 = b3f3; end
            4: begin c0 = b4f0; c1 = b4f1; c2 = b4f2; c3 = b4f3; end
            5: begin c0 = b5f0; c1 = b5f1; c2 = b5f2; c3 = b5f3; end
            6: begin c0 = b6f0; c1 = b6f1; c2 = b6f2; c3 = b6f3; end
            default: begin c0 = b7f0; c1 = b7f1; c2 = b7f2; c3 = b7f3; end
        endcase
        x = min(max(V(vctrl), vlowest), vhighest) - vmid;
        rate = 2 * `M_PI * (c0 + x * (c1 + x * (c2 + x * c3))) - wnom;

        // injection pulse, a smooth bump of the reference phase
        delay = line + step * code;
        bump = exp(sharpness * (cos(2 * `M_PI * fref * ($abstime - delay)) - 1));
        level = vlow + (vpeak - vlow) * bump * (V(inj_en) > vlogic / 2);
        V(inj) <+ level;

        theta = wnom * $abstime + V(phase);
        overdrive = (level - vt) / vs;
        if (overdrive > 30)
            conduct = vs * overdrive;
        else
            conduct = vs * ln(1 + exp(overdrive));
        rate = rate - kinj * conduct * sin(2 * theta + gamma);

        if ($abstime > 0) begin
            I(phase) <+ -cstate * rate;
            I(phase) <+ 1e-6 * cstate * (V(phase) - phase0);
        end else
            I(phase) <+ 1e3 * cstate * (V(phase) - phase0);
        I(phase) <+ ddt(cstate * V(phase));

        psi = (wnom * ($abstime - delay_fb) + V(phase)) / ratio + slot_fb;
        I(fb) <+ (V(fb) - 0.5 * vlogic * (1 + tanh(sharp * sin(psi)))) / rout;
        psi = (wnom * ($abstime - delay_fbq) + V(phase)) / (4 * ratio) + slot_fbq;
        I(fbq) <+ (V(fbq) - 0.5 * vlogic * (1 + tanh(sharp * sin(psi)))) / rout;
    end
endmodule
