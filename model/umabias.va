// umabias_va: output currents of the Umabias macro from its trim code, temperature and supply

`include "constants.vams"
`include "disciplines.vams"

// Smooth logic level, since OpenVAF has no event functions
`define LEVEL(node) (0.5 * (1.0 + tanh((V(node, vss) - 0.5 * V(vdd, vss)) / v_edge)))

// One sink's current at its node, with the node's conductance and a knee that grows with the current
`define SINK(node) (current * (1.0 + lambda * (V(node, vss) - v_ref)) * knee(V(node, vss), v_k, knee_order))

module umabias_va(vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, rep_en, pd,
                  en0, en1, en2, en3, en4, en5, en6, en7, rext,
                  out0, out1, out2, out3, out4, out5, out6, out7);
    inout vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, rep_en, pd, rext;
    inout en0, en1, en2, en3, en4, en5, en6, en7;
    inout out0, out1, out2, out3, out4, out5, out6, out7;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, trim5, rep_en, pd, rext;
    electrical en0, en1, en2, en3, en4, en5, en6, en7;
    electrical out0, out1, out2, out3, out4, out5, out6, out7;

    parameter real scale = 1.0 from (0:inf);

    // Fitted parameters, each from a block run of the model bench. Defaults from its typical
    // corner with the extracted core at commit 0056c79
    // (signoff sim signoff/umabias.toml model --corner typical, err_pct = 0.25%).

    // Mirror from Q1's branch to one sink. Its ratio drifts with current and temperature as
    // the diodes' gate voltages move against the copies' drains.
    parameter real gain = 0.98743 from (0:inf);
    parameter real gain_slope = 198.05;
    parameter real gain_tc = 0.00010933;

    // Pair alone at equal collector currents of 20 uA, and the emitter and base resistance
    // that Q1's two units add over Q2's sixteen
    parameter real eta = 1.0809 from (0:inf);
    parameter real v_os = -0.0027991;
    parameter real r_pair = 13.928 from [0:inf);

    // ln(I1/I2), set by the OTA's systematic offset: at 20 uA and 27 C, per kelvin, and a
    // part in 20 uA / I, since Q1's shortfall in current stays near constant
    parameter real skew = -0.0011592;
    parameter real skew_tc = 5.6772e-05;
    parameter real skew_current = -0.0084242;

    // R_E: the string at code 0, its drawn unit (r_max / 121), bit 0's switch, and the
    // resistor's temperature terms
    parameter real r_max = 4176.9 from (0:inf);
    parameter real r_u = 34.52 from (0:inf);
    parameter real r_0 = 0.83342 from [0:inf);
    parameter real tc1 = 3.454e-05;
    parameter real tc2 = 3.8221e-07;

    // Supply, the sink's output conductance and its knee
    parameter real a_v = 0.023396;
    parameter real lambda = 0.0086054;
    parameter real v_knee = 0.11221 from (0:inf);
    parameter real knee_order = 1.1398 from (0:inf);

    // Fixed by the design
    parameter real ratio = 8.0 from (1:inf);
    parameter real legs = 5.0 from (0:inf);
    parameter real i_nom = 20e-6 from (0:inf);
    parameter real tnom = 27.0;
    parameter real v_nom = 1.2;
    parameter real v_ref = 0.7;
    parameter real i_knee = 100e-6 from (0:inf);
    parameter real v_edge = 0.02 from (0:inf);

    real code, delta_t, v_t, delta_v, r_e, equal, skew_now, second, core, current, v_k, up;

    // Saturation of one sink: linear near vss, flat above v_k
    analog function real knee;
        input v, v_k, order;
        real v, v_k, order;
        begin
            if (v > 0.0)
                knee = pow(tanh(pow(v / v_k, order)), 1.0 / order);
            else
                knee = v / v_k;
        end
    endfunction

    analog begin
        code = `LEVEL(trim0) + 2.0 * `LEVEL(trim1) + 4.0 * `LEVEL(trim2) + 8.0 * `LEVEL(trim3)
             + 16.0 * `LEVEL(trim4) + 32.0 * `LEVEL(trim5);
        up = 1.0 - `LEVEL(pd);

        // PTAT core
        delta_t = $temperature - (tnom + `P_CELSIUS0);
        v_t = $vt($temperature);
        delta_v = eta * v_t * ln(ratio) + v_os;
        r_e = (r_max - code * r_u * r_u / (r_u + r_0)) * (1.0 + tc1 * delta_t + tc2 * delta_t * delta_t);

        // Loop: r_e I2 = delta_v + r_pair (I2 - i_nom) + v_t ln(I1/I2), and Q1 carries I1. The
        // skew is taken at the current of equal branches, which it moves by under 1%.
        equal = (delta_v - r_pair * i_nom) / (r_e - r_pair);
        skew_now = skew + skew_tc * delta_t + skew_current * (i_nom / equal - 1.0);
        second = (delta_v - r_pair * i_nom + v_t * skew_now) / (r_e - r_pair);
        core = exp(skew_now) * second;

        // Mirror, five units a leg
        current = scale * legs * gain * (1.0 + gain_slope * (core - i_nom) + gain_tc * delta_t) * core
                * (1.0 + a_v * (V(vdd, vss) - v_nom));

        // Sinks, each on while the macro is up and its lane or the replica is enabled
        v_k = v_knee * sqrt(max(current, 1e-12) / i_knee);
        I(out0, vss) <+ up * `LEVEL(en0) * `SINK(out0);
        I(out1, vss) <+ up * `LEVEL(en1) * `SINK(out1);
        I(out2, vss) <+ up * `LEVEL(en2) * `SINK(out2);
        I(out3, vss) <+ up * `LEVEL(en3) * `SINK(out3);
        I(out4, vss) <+ up * `LEVEL(en4) * `SINK(out4);
        I(out5, vss) <+ up * `LEVEL(en5) * `SINK(out5);
        I(out6, vss) <+ up * `LEVEL(en6) * `SINK(out6);
        I(out7, vss) <+ up * `LEVEL(en7) * `SINK(out7);
        I(rext, vss) <+ up * `LEVEL(rep_en) * `SINK(rext);
    end
endmodule
