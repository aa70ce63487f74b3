// horizon-lna behavioural two-port, fitted per corner by measure/model.py

`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical pad, attenuator_current;
    electrical x, series, shunt, inductor_current;
    electrical pole, pole_rate, col;
    electrical out;
    electrical unit_noise_1, unit_noise_2;

    // gain state: 0 high gain, 1 low gain with the input attenuator in the path
    parameter integer lg = 0 from [0:1];

    // input attenuator in low gain: shunt, series r_att || c_att, shunt
    parameter real r_att = 40 from (0:inf);
    parameter real c_att = 0.3e-12 from [0:inf);
    parameter real g_att_in = 7e-3 from [0:inf);
    parameter real c_att_in = 0.1e-12 from [0:inf);
    parameter real g_att_out = 9e-3 from [0:inf);
    parameter real c_att_out = 0 from [0:inf);

    // input network
    parameter real c_in_pad = 0.5e-12 from [0:inf);
    parameter real c_in_series = 100e-12 from (0:inf);
    parameter real l_in = 1e-9 from (0:inf);
    parameter real r_in = 10 from [0:inf);
    parameter real g_in = 20e-3 from [0:inf);
    parameter real c_in = 1e-12 from [0:inf);

    // transconductance and its poles
    parameter real gm = 0.25;
    parameter real f_high_pass = 40e6 from (0:inf);
    parameter real f_pole = 4e9 from (0:inf);
    parameter real q_pole = 1 from (0:inf);

    // odd compression of the array's current
    parameter real v_limit = 1 from (0:inf);
    parameter real knee = 0 from (-0.8:inf);

    // collector: capacitance, swing limit and the width of its rounding as a share of it
    parameter real c_col = 7e-12 from (0:inf);
    parameter real v_swing = 0.8 from (0:inf);
    parameter real swing_softness = 0.2 from (0:1);

    // output network
    parameter real c_out_series = 100e-12 from (0:inf);
    parameter real g_out = 15e-3 from [0:inf);
    parameter real c_out = 1e-12 from [0:inf);

    // input-referred noise in chain form
    parameter real noise_v = 0 from [0:inf);    // V^2/Hz in series with pad
    parameter real noise_i = 0 from [0:inf);    // A^2/Hz from x to vss
    parameter real noise_rho = 0 from [-1:1];   // correlation of the two

    real thermal, r_series, w_pole, z, i_array, width, past_top, past_bottom, swing;

    analog begin
        thermal = 4 * `P_K * $temperature;
        w_pole = 2 * `M_PI * f_pole;

        // attenuator: V(rfin, pad) = r_series (i - c_att dV/dt), a short in high gain
        r_series = lg ? r_att : 0;
        I(rfin, pad) <+ V(attenuator_current, vss);
        I(attenuator_current, vss) <+ V(rfin, pad) - r_series * V(attenuator_current, vss);
        if (lg) begin
            I(attenuator_current, vss) <+ r_att * c_att * ddt(V(rfin, pad));
            I(attenuator_current, vss) <+ white_noise(thermal * r_att, "r_att");
            I(rfin, vss) <+ g_att_in * V(rfin, vss) + c_att_in * ddt(V(rfin, vss));
            I(rfin, vss) <+ white_noise(thermal * g_att_in, "g_att_in");
            I(pad, vss) <+ g_att_out * V(pad, vss) + c_att_out * ddt(V(pad, vss));
            I(pad, vss) <+ white_noise(thermal * g_att_out, "g_att_out");
        end

        // unit noise nodes, 1 V^2/Hz each across 1 ohm
        I(unit_noise_1, vss) <+ V(unit_noise_1, vss);
        I(unit_noise_1, vss) <+ white_noise(1, "unit_1");
        I(unit_noise_2, vss) <+ V(unit_noise_2, vss);
        I(unit_noise_2, vss) <+ white_noise(1, "unit_2");

        // en = sqrt(noise_v) u1 in series with the amplifier's input
        V(pad, x) <+ sqrt(noise_v) * V(unit_noise_1, vss);

        // in from x to vss, correlated with en through u1
        I(x, vss) <+ sqrt(noise_i) * (noise_rho * V(unit_noise_1, vss)
                     + sqrt(1 - noise_rho * noise_rho) * V(unit_noise_2, vss));

        // Yin = s c_in_pad + 1 / (1/(s c_in_series) + s l_in + r_in + 1/(g_in + s c_in))
        I(x, vss) <+ c_in_pad * ddt(V(x, vss));
        I(x, series) <+ c_in_series * ddt(V(x, series));
        I(series, shunt) <+ V(inductor_current, vss);
        I(inductor_current, vss) <+ V(series, shunt) - r_in * V(inductor_current, vss)
                                    - l_in * ddt(V(inductor_current, vss));
        I(shunt, vss) <+ g_in * V(shunt, vss) + c_in * ddt(V(shunt, vss));

        // pole = V(x) w_pole^2 / (s^2 + s w_pole/q_pole + w_pole^2)
        I(pole, vss) <+ ddt(V(pole, vss)) / w_pole - V(pole_rate, vss);
        I(pole_rate, vss) <+ V(pole, vss) + V(pole_rate, vss) / q_pole
                             + ddt(V(pole_rate, vss)) / w_pole - V(x, vss);

        // array current, i = gm v_limit tanh(z + knee z^3/(1 + z^2)), z = pole/v_limit
        z = V(pole, vss) / v_limit;
        i_array = gm * v_limit * tanh(z + knee * z * z * z / (1 + z * z));

        // collector swing, the array current into c_col and its resistance,
        // g_col = 2 pi f_high_pass c_col
        I(col, vss) <+ c_col * ddt(V(col, vss)) + 2 * `M_PI * f_high_pass * c_col * V(col, vss)
                       - i_array;

        // swing clipped at +-v_swing, rounded by a softplus of the given width and scaled
        // to a slope of 1 at the operating point
        // The softplus is written as max(y, 0) + ln(1 + exp(-|y|)), which cannot overflow.
        width = swing_softness * v_swing;
        past_top = (V(col, vss) - v_swing) / width;
        past_bottom = (-V(col, vss) - v_swing) / width;
        swing = (V(col, vss) - width * (max(past_top, 0) + ln(1 + exp(-abs(past_top)))
                                        - max(past_bottom, 0) - ln(1 + exp(-abs(past_bottom)))))
                / (1 - 2 / (1 + exp(1 / swing_softness)));

        // output current, the current through C1 as the clipped collector moves
        I(out, vss) <+ c_col * ddt(swing);

        // Yout = 1 / (1/(s c_out_series) + 1/(g_out + s c_out))
        I(out, vss) <+ g_out * V(out, vss) + c_out * ddt(V(out, vss));
        I(out, rfout) <+ c_out_series * ddt(V(out, rfout));
    end
endmodule
