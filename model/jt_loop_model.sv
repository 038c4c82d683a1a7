`timescale 1ns / 1ps

// Real-number model of the frequency-locked loop. VCTRL integrates the PTAT copy between FPTAT
// edges, and every rising edge draws one C1 packet through the converter's copy.
module jt_loop_model (
    output logic fptat
);

    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN = 273.15;
    localparam real F_REF = 1.0e6;
    localparam int RING_POINTS = 16;

    // block figures of one temperature
    real celsius;
    real c2, vr, copy;
    real k_up, k_down;
    real c1, x_mean, x_dip, duty_added;
    real c_int;
    int  ring_count;
    real ring_v [RING_POINTS];
    real ring_ln_f [RING_POINTS];
    real ring_duty [RING_POINTS];

    real vctrl;
    real last_edge_ns;
    int  edges;
    bit  running;
    int  generation;

    function automatic real thermal_voltage();
        return BOLTZMANN_OVER_Q * (celsius + KELVIN);
    endfunction

    // beta multiplier: I_PTAT = c_p C2 f_ref V_R
    function automatic real iptat();
        return copy * c2 * F_REF * vr;
    endfunction

    // converter: charge per period C1 X at the end of PHI1F
    function automatic real packet(input real duty);
        return c1 * (x_mean + x_dip * (duty - 0.5));
    endfunction

    // ring: ln f and duty linear in VCTRL between the probe's points
    function automatic int segment(input real v);
        int s;
        s = 0;
        while (s < ring_count - 2 && v >= ring_v[s + 1]) s++;
        return s;
    endfunction

    function automatic real ring_gain(input int s);
        return (ring_ln_f[s + 1] - ring_ln_f[s]) / (ring_v[s + 1] - ring_v[s]);
    endfunction

    function automatic real ring_f(input real v);
        int s;
        s = segment(v);
        return $exp(ring_ln_f[s] + ring_gain(s) * (v - ring_v[s]));
    endfunction

    function automatic real ring_duty_at(input real v);
        int s;
        real share;
        s = segment(v);
        share = (v - ring_v[s]) / (ring_v[s + 1] - ring_v[s]);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return ring_duty[s] + share * (ring_duty[s + 1] - ring_duty[s]) + duty_added;
    endfunction

    // integrator: C_int dVCTRL/dt = k_up I_PTAT between packets
    function automatic real slew();
        return k_up * iptat() / c_int;
    endfunction

    // Time in seconds for the ring's phase to advance by one period from v while VCTRL ramps,
    // exact within each segment, where f grows as exp(g slope t).
    function automatic real period_from(input real v);
        real rate, left, elapsed, g, f0, rise, span, phase;
        int s;
        rate = slew();
        left = 1.0;
        elapsed = 0.0;
        repeat (4 * RING_POINTS) begin
            s = segment(v);
            g = ring_gain(s) * rate;
            f0 = ring_f(v);
            span = (s < ring_count - 2) ? (ring_v[s + 1] - v) / rate : 1.0;
            phase = (g == 0.0) ? f0 * span : f0 * ($exp(g * span) - 1.0) / g;
            if (phase >= left) begin
                rise = (g == 0.0) ? left / f0 : $ln(1.0 + g * left / f0) / g;
                return elapsed + rise;
            end
            left -= phase;
            elapsed += span;
            v += rate * span;
        end
        return elapsed;
    endfunction

    // lock: the period in which the copy's charge equals one packet
    function automatic real lock_frequency();
        return k_up * iptat() / (k_down * packet(ring_duty_at(vctrl)));
    endfunction

    task automatic start(input real vctrl_start);
        vctrl = vctrl_start;
        edges = 0;
        generation++;
        running = 1;
    endtask

    task automatic stop();
        running = 0;
    endtask

    initial begin
        fptat = 1'b0;
        running = 0;
        generation = 0;
    end

    // A restart while a period is under way is taken up when that period ends, and the old
    // run leaves VCTRL as start set it.
    always begin
        real period_s, duty;
        int mine;
        wait (running);
        mine = generation;
        fptat = 1'b0;
        period_s = period_from(vctrl);
        #(period_s * 1.0e9);
        if (running && mine == generation) vctrl += slew() * period_s;
        while (running && mine == generation) begin
            // edge and packet
            fptat = 1'b1;
            last_edge_ns = $realtime;
            edges++;
            duty = ring_duty_at(vctrl);
            vctrl -= k_down * packet(duty) / c_int;

            // ramp to the next edge
            period_s = period_from(vctrl);
            #(duty * period_s * 1.0e9);
            if (!(running && mine == generation)) break;
            fptat = 1'b0;
            #((1.0 - duty) * period_s * 1.0e9);
            if (!(running && mine == generation)) break;
            vctrl += slew() * period_s;
        end
    end

endmodule
