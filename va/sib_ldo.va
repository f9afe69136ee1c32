// sib_ldo behavioural model; va/sib_ldo.model.spice sets every parameter from python -m sibrailsizer va fit
`include "constants.vams"
`include "disciplines.vams"

module sib_ldo_va(vdd, out, lpi, vss);
    inout vdd, out, lpi, vss;
    electrical vdd, out, lpi, vss;
    electrical ref, gate, mirror, lag, mil, source, drain, plate, noise;

    // reference
    parameter real k_ref = 0.6667 from (0:1);
    parameter real r_ref = 240e3 from (0:inf);
    parameter real c_ref = 2e-12 from [0:inf);
    parameter real r_ladder = 1.1e6 from (0:inf);

    // error amplifier
    parameter real gm = 9e-5 from (0:inf);
    parameter real i_tail = 9e-6 from (0:inf);
    parameter real v_ref0 = 1.2;
    parameter real r_tail = 60e3 from (0:inf);
    parameter real share = 0.55 from [0:1];
    parameter real g_mirror = 1.3e-4 from (0:inf);
    parameter real c_mirror = 2e-13 from [0:inf);
    parameter real tau = 0.5e-9 from [0:inf);
    parameter real v_balance = 1.06;
    parameter real g_o1 = 7e-7;
    parameter real g_o2 = 0;
    parameter real g_o3 = 0;
    parameter real c_gate = 1e-13 from [0:inf);
    parameter real c_lpi = 5e-14 from [0:inf);

    // compensation
    parameter real c_c = 1.8e-12 from [0:inf);
    parameter real r_z = 25e3 from (0:inf);
    parameter real c_mil = 1e-14 from [0:inf);

    // pass device
    parameter real i_spec = 1e-3 from (0:inf);
    parameter real v_th = 1.0;
    parameter real slope = 2.3 from (0:inf);
    parameter real theta = 10 from [0:inf);
    parameter real sigma = 0.1;
    parameter real alpha = 1 from (0:inf);
    parameter real r_source = 10 from (0:inf);
    parameter real r_drain = 25 from (0:inf);
    parameter real vsg_low = 0.72;
    parameter real vsg_high = 0.9;
    parameter real c_gg_low = 5.5e-14;
    parameter real c_gg_high = 6.5e-14;
    parameter real c_dg_low = -1.5e-14;
    parameter real c_dg_high = -2.1e-14;
    parameter real c_gd = -2.6e-15;
    parameter real c_dd = 1.9e-14;

    // output
    parameter real c_out = 7.5e-12 from [0:inf);
    parameter real r_esr = 10 from (0:inf);
    parameter real c_wire = 7e-13 from [0:inf);
    parameter real r_b = 72e3 from (0:inf);

    // equivalent input noise, V^2/Hz
    parameter real noise_white = 1e-15 from [0:inf);
    parameter real noise_flicker = 1e-10 from [0:inf);
    parameter real noise_exponent = 1 from (0:inf);

    real tail, transconductance, steered, away, pulled;
    real vsg, vsd, overdrive, forward, reverse, current;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // integral of a ramp from 0 at low to 1 at high, held flat outside
    analog function real ramp;
        input x, low, high;
        real x, low, high, along;
        begin
            along = (x - low) / (high - low);
            if (along < 0)
                ramp = 0;
            else if (along > 1)
                ramp = (high - low) * (along - 0.5);
            else
                ramp = (high - low) * 0.5 * along * along;
        end
    endfunction

    analog begin
        // ratiometric reference behind the ladder's Thevenin resistance
        I(ref, vss) <+ (V(ref, vss) - k_ref * V(vdd, vss)) / r_ref;
        I(ref, vss) <+ c_ref * ddt(V(ref, vss));
        I(vdd, vss) <+ V(vdd, vss) / r_ladder;

        // tail current follows the reference through the tail resistor, held above zero without a corner
        // so that the supply can ramp from 0 V
        tail = 0.5 * (i_tail + (V(ref, vss) - v_ref0) / r_tail);
        tail = tail + sqrt(tail * tail + 1e-18);
        I(vdd, vss) <+ tail;

        // the pair steers at most the tail current, the mirror's share of it through the mirror's pole, and the
        // input first passes the one pole that the amplifier shows besides the mirror's with its gate held
        transconductance = gm * tail / i_tail;
        I(lag, vss) <+ V(lag, vss) - V(lpi, ref) - V(noise, vss);
        I(lag, vss) <+ tau * ddt(V(lag, vss));
        steered = tail * tanh(transconductance * V(lag, vss) / tail);
        I(mirror, vss) <+ g_mirror * V(mirror, vss) + c_mirror * ddt(V(mirror, vss)) - share * steered;
        I(vdd, gate) <+ g_mirror * V(mirror, vss) + (1 - share) * steered;

        // output conductance around the gate voltage where the two sides balance
        away = V(gate, vdd) + v_balance;
        pulled = g_o1 * away + g_o2 * away * away + g_o3 * away * away * away;
        I(gate, vdd) <+ pulled;
        I(gate, vss) <+ c_gate * ddt(V(gate, vss));
        I(lpi, vss) <+ c_lpi * ddt(V(lpi, vss));

        // C_c with R_z from the gate to the output
        I(gate, mil) <+ c_c * ddt(V(gate, mil));
        I(mil, out) <+ V(mil, out) / r_z;
        I(mil, vss) <+ c_mil * ddt(V(mil, vss));

        // pass device behind the wiring of its source and drain
        I(vdd, source) <+ V(vdd, source) / r_source;
        I(drain, out) <+ V(drain, out) / r_drain;
        vsg = V(source, gate);
        vsd = V(source, drain);
        overdrive = (vsg - v_th + sigma * vsd) / slope;
        forward = softplus(overdrive / (2 * $vt));
        reverse = softplus((overdrive - alpha * vsd) / (2 * $vt));
        current = i_spec * (forward * forward - reverse * reverse)
                  / (1 + theta * 0.05 * softplus((vsg - v_th) / 0.05));
        I(source, drain) <+ current;

        // its charge, with the gate's own capacitance and the drain's response to the gate moving linearly
        // from the no-load to the full-load bias; a bias-dependent factor on ddt stalls the transient
        I(gate, source) <+ ddt(-c_gg_low * vsg - (c_gg_high - c_gg_low) * ramp(vsg, vsg_low, vsg_high));
        I(drain, source) <+ ddt(-c_dg_low * vsg - (c_dg_high - c_dg_low) * ramp(vsg, vsg_low, vsg_high));
        I(gate, source) <+ c_gd * ddt(V(drain, source));
        I(drain, source) <+ c_dd * ddt(V(drain, source));

        // output capacitance, wiring and bleeder
        I(out, plate) <+ V(out, plate) / r_esr;
        I(plate, vss) <+ c_out * ddt(V(plate, vss));
        I(out, vss) <+ c_wire * ddt(V(out, vss));
        I(out, vss) <+ V(out, vss) / r_b;

        // one equivalent input noise source across a 1 Ohm node
        I(noise, vss) <+ V(noise, vss);
        I(noise, vss) <+ white_noise(noise_white, "input");
        I(noise, vss) <+ flicker_noise(noise_flicker, noise_exponent, "input");
    end
endmodule
