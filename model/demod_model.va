`include "constants.vams"
`include "disciplines.vams"

// logic level of a control pin, 0 to 1 about half supply
`define LEVEL(pin) (0.5*(1 + tanh((V(pin, vss) - 0.5*V(vdd, vss))/logic_width)))

// ln(1 + e^z), linear where exp would overflow
`define SOFTPLUS(z) ((z) > 30 ? (z) : ln(1 + exp(z)))

// state x on an internal node: ddt(x) = rate*(target - x)
`define LAG(node, rate, target) I(node) <+ state_cap*(ddt(V(node)) + (rate)*(V(node) - (target)))

module achtag_envdet(carrier, tin, en, test_en, venv, vdd, vss);
    inout carrier, tin, en, test_en, venv, vdd, vss;
    electrical carrier, tin, en, test_en, venv, vdd, vss;
    electrical envelope;

    (*type="instance"*) parameter real law_k = 2.4613 from (0:inf);
    (*type="instance"*) parameter real law_n = 1.5836 from (0:inf);
    (*type="instance"*) parameter real inject_ratio = 0.33288 from (0:inf);
    (*type="instance"*) parameter real tau_env = 0.352e-6 from (0:inf);
    (*type="instance"*) parameter real vn_det = 8.03e-6 from [0:inf);
    (*type="instance"*) parameter real band_low = 1e3 from (0:inf);
    (*type="instance"*) parameter real band_high = 50e3 from (0:inf);
    parameter real logic_width = 10e-3 from (0:inf);
    parameter real state_cap = 1e-9 from (0:inf);

    real receive, test, amplitude, target;

    analog begin
        receive = `LEVEL(en)*(1 - `LEVEL(test_en));
        test = `LEVEL(test_en);

        // the floor keeps the derivative of A^n finite at zero carrier
        amplitude = max(V(carrier, vss), 1e-6);
        target = receive*law_k*pow(amplitude, law_n) + test*inject_ratio*V(tin, vss);

        `LAG(envelope, 1/tau_env, target);
        V(venv, vss) <+ V(envelope) + white_noise(vn_det*vn_det/(band_high - band_low), "detector");
    end
endmodule

module achtag_bbamp(venv, settle, en, vamp, vmid, vdd, vss);
    inout venv, settle, en, vamp, vmid, vdd, vss;
    electrical venv, settle, en, vamp, vmid, vdd, vss;
    electrical noisy, held, amplified;

    (*type="instance"*) parameter real gain = 41.215 from (0:inf);
    (*type="instance"*) parameter real f_hp = 1.902e3 from (0:inf);
    (*type="instance"*) parameter real f_lp = 177.9e3 from (0:inf);
    (*type="instance"*) parameter real vmid_level = 0.528;
    (*type="instance"*) parameter real vn_amp = 25.06e-6 from [0:inf);
    (*type="instance"*) parameter real band_low = 1e3 from (0:inf);
    (*type="instance"*) parameter real band_high = 50e3 from (0:inf);
    parameter real logic_width = 10e-3 from (0:inf);
    parameter real state_cap = 1e-9 from (0:inf);
    parameter real headroom = 0.1 from [0:inf);
    parameter real clip_width = 10e-3 from (0:inf);

    real w_hp, w_lp, w_settle, reset, unclipped, lowest, highest;

    analog begin
        w_hp = `M_TWO_PI*f_hp;
        w_lp = `M_TWO_PI*f_lp;

        // with the switch closed the loop runs at unity gain, so Cg follows venv at the gain-bandwidth
        w_settle = gain*w_lp;
        reset = max(`LEVEL(settle), 1 - `LEVEL(en));

        V(noisy, vss) <+ V(venv, vss) + white_noise(vn_amp*vn_amp/(band_high - band_low), "amplifier");

        // high-pass: Cg holds the input level, tracked fast while reset
        `LAG(held, w_hp + reset*w_settle, V(noisy, vss));

        // inverting midband gain and low-pass
        `LAG(amplified, w_lp, -gain*(V(noisy, vss) - V(held)));

        V(vmid, vss) <+ vmid_level;
        // the output stage saturates headroom from either rail; softplus keeps the middle linear
        unclipped = vmid_level + V(amplified);
        lowest = headroom;
        highest = V(vdd, vss) - headroom;
        V(vamp, vss) <+ unclipped - clip_width*`SOFTPLUS((unclipped - highest)/clip_width)
                        + clip_width*`SOFTPLUS((lowest - unclipped)/clip_width);
    end
endmodule

module achtag_comparator(inp, inn, en, dout, vdd, vss);
    inout inp, inn, en, dout, vdd, vss;
    electrical inp, inn, en, dout, vdd, vss;
    electrical latch, drive;

    (*type="instance"*) parameter real hysteresis = 7.86e-3 from [0:inf);
    (*type="instance"*) parameter real offset = -0.28e-3;
    (*type="instance"*) parameter real delay_rise = 1.13e-6 from (0:inf);
    (*type="instance"*) parameter real delay_fall = 1.48e-6 from (0:inf);
    parameter real trip_width = 10e-6 from (0:inf);
    parameter real tau_latch = 10e-9 from (0:inf);
    parameter real logic_width = 10e-3 from (0:inf);
    parameter real state_cap = 1e-9 from (0:inf);

    real below, flip, enabled, rising, tau;

    analog begin
        // latch: trips at offset -/+ hysteresis/2 of inn - inp
        // The trip points sit within about 4 trip_width of these values, the price of a smooth bistable.
        below = offset - V(inn, inp);
        flip = 0.5*(1 + tanh((below + hysteresis*(V(latch) - 0.5))/trip_width));
        `LAG(latch, 1/tau_latch, flip);

        // output lag: half supply is reached ln 2 time constants after the trip
        enabled = `LEVEL(en)*V(latch);
        rising = 0.5*(1 + tanh((enabled - V(drive))/0.01));
        tau = (rising*delay_rise + (1 - rising)*delay_fall)/ln(2);
        `LAG(drive, 1/tau, enabled);
        V(dout, vss) <+ V(drive)*V(vdd, vss);
    end
endmodule
