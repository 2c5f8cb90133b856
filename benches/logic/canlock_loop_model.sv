`timescale 1ns / 1fs

// Behavioural loop around canlock_control, stepped once a reference cycle.
module canlock_loop_model (
    input  logic [2:0] band,
    input  logic [5:0] trim,
    input  logic [7:0] bal,
    input  logic [1:0] icp,
    input  logic       cp_en,
    input  logic       preset,
    input  logic       inj_en,
    output logic       clk,
    output logic       fbq,
    output logic       lead,
    output logic       early,
    output logic       late
);

    // TYPICAL FIGURES (time in ns, current in uA, charge in fC, capacitance in pF)
    localparam real REFERENCE_PERIOD = 4.0;      // 250 MHz
    localparam real DIVIDE           = 32.0;
    localparam real BAND_STEP        = 0.2;      // GHz, vco bench band spacing
    localparam real VCTRL_AT_TARGET  = 0.47;     // V, band 4 reaches 8.0 GHz here on the vco bench
    localparam real KVCO_BAND0       = 0.60;     // GHz/V, assumed for band 0
    localparam real KVCO_BAND7       = 0.85;     // GHz/V, assumed for band 7 (vco bench: 0.47 to 0.85 at 8.0 GHz in bands 3 and 4)
    localparam real VMID             = 0.6;      // V, bias vmid at half supply
    localparam real WINDOW_LOW       = 0.3;      // V, pump output window (cp bench)
    localparam real WINDOW_HIGH      = 0.9;
    localparam real C1               = 19.0;     // loop filter
    localparam real C2               = 1.8;
    localparam real RESISTOR         = 9.25;     // kohm, so kohm * pF is ns
    localparam real PUMP_OFFSET      = 1.8;      // fC a cycle, pfd bench balance_ps of 18 ps early untrimmed
    localparam real BALANCE_STEP     = 0.08;     // fC a cycle a code, pfd bench balance_step_ps
    localparam real RESET_OVERLAP    = 0.06;     // ns, pfd bench reset_ps
    localparam real BETA             = 0.2;      // pulse bench beta
    localparam real LOCK_SPACING     = 0.0625;   // ns, injection lock points half a tank period apart
    localparam real DELAY_STEP       = 0.003;    // ns, delay bench step_ps
    localparam real INJECTION_MID    = 0.014;    // ns, fb behind the reference at trim 32, so the trim walks five codes
    localparam real FLOP_OFFSET      = 0.001;    // ns, pfd bench sign_offset_ps
    localparam real WINDOW_EDGE      = 0.015;    // ns, pfd bench window edges
    localparam real CLOCK_DELAY      = 0.1;      // ns, reference to clk through the divider
    localparam real FBQ_DELAY        = 0.3;      // ns, fb to fbq
    localparam real SAMPLER_DELAY    = 1.0;      // ns, lead, early and late after the pair

    // CASE SETTINGS
    real band_offset;        // GHz on every band
    real mismatch;           // up over dn current, less one
    real injection_offset;   // ns added to the injection instant
    real leak;               // uA out of vctrl
    real window_high;        // V, top of the pump output window
    real ramp_start;         // ns
    real ramp_end;
    real ramp_injection;     // ns over the ramp
    real ramp_pump;          // fC a cycle over the ramp
    real ramp_frequency;     // GHz over the ramp
    bit  reference_running;
    bit  fbq_dead;
    bit  lead_near_edge;

    // STATE
    real    phase;           // fb cycles, unbounded
    longint last_edge;       // last whole fb cycle that gave an edge
    real    v_filter;        // C1
    real    v_control;       // C2, vctrl
    real    v_average;
    int     pfd_state;       // 1 up, -1 dn, 0 idle
    real    pfd_since;
    real    pair_error;      // ns, fb behind the reference
    bit     pair_valid;
    longint fb_edges;
    int unsigned random_state;
    real    static_error;    // ns, tank offset from the pulse, smoothed
    real    now;

    // HELPERS
    function automatic real wrap(input real value, input real period);
        wrap = value - period * $floor(value / period + 0.5);
    endfunction

    function automatic real kvco(input int code);
        kvco = KVCO_BAND0 + (KVCO_BAND7 - KVCO_BAND0) * code / 7.0;
    endfunction

    function automatic real ramp(input real total);
        if (now <= ramp_start || ramp_end <= ramp_start)
            ramp = 0.0;
        else if (now >= ramp_end)
            ramp = total;
        else
            ramp = total * (now - ramp_start) / (ramp_end - ramp_start);
    endfunction

    function automatic real frequency(input int code, input real vctrl);
        frequency = 8.0 + (code - 4) * BAND_STEP + band_offset + ramp(ramp_frequency)
                    + kvco(code) * (vctrl - VCTRL_AT_TARGET);
    endfunction

    function automatic real injection_target();
        injection_target = INJECTION_MID + (real'(trim) - 32.0) * DELAY_STEP
                           + injection_offset + ramp(ramp_injection);
    endfunction

    function automatic real pump_current();
        case (icp)
            2'd0:    pump_current = 50.0;     // uA, one 50 uA unit a code
            2'd1:    pump_current = 100.0;
            2'd2:    pump_current = 150.0;
            default: pump_current = 200.0;
        endcase
    endfunction

    function automatic real uniform();
        random_state = random_state * 32'd1664525 + 32'd1013904223;
        uniform = real'(random_state >> 8) / 16777216.0;
    endfunction

    // DELAYED OUTPUTS
    task automatic toggle_fbq(input real delay);
        #(delay);
        fbq = ~fbq;
    endtask

    task automatic set_samplers(input real delay, input logic lead_value,
                                input logic early_value, input logic late_value);
        #(delay);
        lead  = lead_value;
        early = early_value;
        late  = late_value;
    endtask

    task automatic restart();
        band_offset       = 0.0;
        mismatch          = 0.0;
        injection_offset  = 0.0;
        leak              = 0.0;
        window_high       = WINDOW_HIGH;
        ramp_start        = 0.0;
        ramp_end          = 0.0;
        ramp_injection    = 0.0;
        ramp_pump         = 0.0;
        ramp_frequency    = 0.0;
        reference_running = 1'b1;
        fbq_dead          = 1'b0;
        lead_near_edge    = 1'b0;
        phase             = 0.37;
        last_edge         = 0;
        v_filter          = VMID;
        v_control         = VMID;
        v_average         = VMID;
        pfd_state         = 0;
        pfd_since         = 0.0;
        pair_error        = 0.0;
        pair_valid        = 1'b0;
        fb_edges          = 0;
        static_error      = 0.0;
        random_state      = 32'd12345;
    endtask

    // Pump output window closed so that the band tops out at the given frequency.
    task automatic narrow_window(input real top);
        window_high = VCTRL_AT_TARGET + (top - frequency(int'(band), VCTRL_AT_TARGET)) / kvco(int'(band));
    endtask

    // ONE REFERENCE CYCLE
    task automatic step();
        real    fb_rate;
        real    error;
        real    up_time;
        real    dn_time;
        real    charge;
        real    current;
        real    edge_time;
        real    last_time;
        real    total;
        real    difference;
        real    decay;
        real    tau;
        real    sampler_time;
        longint fb_edge;
        logic   lead_value;

        fb_rate    = frequency(int'(band), v_average) / DIVIDE;
        pair_valid = 1'b0;
        up_time    = 0.0;
        dn_time    = 0.0;
        last_time  = 0.0;

        // injection pulls the tank toward the nearest lock point
        if (reference_running && inj_en) begin
            error = -wrap(phase, 1.0) / fb_rate;
            phase = phase + BETA * wrap(error - injection_target(), LOCK_SPACING) * fb_rate;
        end

        // phase detector, reference edge first
        if (reference_running) begin
            if (pfd_state == -1) begin
                pair_error = -(now - pfd_since);
                pair_valid = 1'b1;
                pfd_state  = 0;
            end else if (pfd_state == 0) begin
                pfd_state = 1;
                pfd_since = now;
            end
        end

        for (fb_edge = last_edge + 1; (real'(fb_edge) - phase) / fb_rate < REFERENCE_PERIOD; fb_edge++) begin
            edge_time = (real'(fb_edge) - phase) / fb_rate;
            if (edge_time < 0.0)
                edge_time = 0.0;
            if (pfd_state == 1)
                up_time += edge_time - last_time;
            else if (pfd_state == -1)
                dn_time += edge_time - last_time;
            last_time = edge_time;

            if (pfd_state == 1) begin
                pair_error = now + edge_time - pfd_since;
                pair_valid = 1'b1;
                pfd_state  = 0;
            end else if (pfd_state == 0) begin
                pfd_state = -1;
                pfd_since = now + edge_time;
            end

            fb_edges++;
            if (!fbq_dead && fb_edges % 2 == 0)
                fork
                    toggle_fbq(edge_time + FBQ_DELAY);
                join_none
            last_edge = fb_edge;
        end
        if (pfd_state == 1)
            up_time += REFERENCE_PERIOD - last_time;
        else if (pfd_state == -1)
            dn_time += REFERENCE_PERIOD - last_time;

        // pump charge into vctrl
        current = pump_current();
        charge  = -leak * REFERENCE_PERIOD;
        if (cp_en) begin
            charge += current * (1.0 + mismatch / 2.0) * up_time
                      - current * (1.0 - mismatch / 2.0) * dn_time;
            if (reference_running)
                charge += current * mismatch * RESET_OVERLAP + PUMP_OFFSET + ramp(ramp_pump)
                          + BALANCE_STEP * real'($signed(bal));
        end

        // filter, C2 shares with C1 through R over the cycle
        if (preset) begin
            v_control = VMID;
            v_filter  = VMID;
        end
        v_control  = v_control + charge / C2 * 1.0e-3;
        total      = (C1 * v_filter + C2 * v_control) / (C1 + C2);
        difference = v_control - v_filter;
        tau        = RESISTOR * C1 * C2 / (C1 + C2);
        decay      = $exp(-REFERENCE_PERIOD / tau);
        v_average  = total + difference * C1 / (C1 + C2) * tau / REFERENCE_PERIOD * (1.0 - decay);
        v_control  = total + difference * decay * C1 / (C1 + C2);
        v_filter   = total - difference * decay * C2 / (C1 + C2);
        if (v_control > window_high) v_control = window_high;
        if (v_control < WINDOW_LOW)  v_control = WINDOW_LOW;
        if (v_filter > window_high)  v_filter  = window_high;
        if (v_filter < WINDOW_LOW)   v_filter  = WINDOW_LOW;
        if (v_average > window_high) v_average = window_high;
        if (v_average < WINDOW_LOW)  v_average = WINDOW_LOW;

        phase = phase + fb_rate * REFERENCE_PERIOD;

        // samplers on the pair just closed, or on an up or dn held past a cycle
        if (!pair_valid && pfd_state != 0) begin
            pair_error = (pfd_state == 1) ? (now + REFERENCE_PERIOD - pfd_since)
                                          : -(now + REFERENCE_PERIOD - pfd_since);
            pair_valid = 1'b1;
        end
        if (pair_valid) begin
            if (inj_en && cp_en)
                static_error = 0.97 * static_error
                               + 0.03 * wrap(pair_error - injection_target(), LOCK_SPACING);

            if (lead_near_edge) begin
                // decisions close to the flop's offset resolve at random
                lead_value = (pair_error > FLOP_OFFSET);
                if (pair_error - FLOP_OFFSET < 0.0015 && pair_error - FLOP_OFFSET > -0.0015)
                    lead_value = (uniform() < 0.5);
                if (uniform() < 0.05)
                    lead_value = !lead_value;
                sampler_time = CLOCK_DELAY + 0.1 * (uniform() - 0.5);
            end else begin
                lead_value = (pair_error > FLOP_OFFSET);
                if (pair_error - FLOP_OFFSET < 0.0002 && pair_error - FLOP_OFFSET > -0.0002)
                    lead_value = (uniform() < 0.5);
                sampler_time = SAMPLER_DELAY;
            end

            fork
                set_samplers(sampler_time, lead_value,
                             pair_error < -WINDOW_EDGE, pair_error > WINDOW_EDGE);
            join_none
        end
    endtask

    // REFERENCE AND CLK
    initial begin
        clk          = 1'b0;
        fbq          = 1'b0;
        lead         = 1'b0;
        early        = 1'b0;
        late         = 1'b0;
        restart();
        forever begin
            now = $realtime;
            step();
            if (reference_running) begin
                #(CLOCK_DELAY);
                clk = ~clk;
                #(REFERENCE_PERIOD - CLOCK_DELAY);
            end else begin
                #(REFERENCE_PERIOD);
            end
        end
    end

endmodule
