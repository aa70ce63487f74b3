// horizon-lna behavioural two-port, fitted per corner by measure/model.py

`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical x, series, shunt, inductor_current;
    electrical high_pass_state, pole, pole_rate;
    electrical out;
    electrical unit_noise_1, unit_noise_2;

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

    // odd compression of the output current
    parameter real v_limit = 1 from (0:inf);
    parameter real knee = 0 from (-0.8:inf);

    // output network
    parameter real c_out_series = 100e-12 from (0:inf);
    parameter real g_out = 15e-3 from [0:inf);
    parameter real c_out = 1e-12 from [0:inf);

    // input-referred noise in chain form
    parameter real noise_v = 0 from [0:inf);    // V^2/Hz in series with rfin
    parameter real noise_i = 0 from [0:inf);    // A^2/Hz from x to vss
    parameter real noise_rho = 0 from [-1:1];   // correlation of the two

    real w_high_pass, w_pole, control, z;

    analog begin
        w_high_pass = 2 * `M_PI * f_high_pass;
        w_pole = 2 * `M_PI * f_pole;

        // unit noise nodes, 1 V^2/Hz each across 1 ohm
        I(unit_noise_1, vss) <+ V(unit_noise_1, vss);
        I(unit_noise_1, vss) <+ white_noise(1, "unit_1");
        I(unit_noise_2, vss) <+ V(unit_noise_2, vss);
        I(unit_noise_2, vss) <+ white_noise(1, "unit_2");

        // en = sqrt(noise_v) u1 in series with the pin
        V(rfin, x) <+ sqrt(noise_v) * V(unit_noise_1, vss);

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

        // control = s/(s + w_high_pass) V(x)
        I(high_pass_state, vss) <+ V(high_pass_state, x) + ddt(V(high_pass_state, vss)) / w_high_pass;

        // pole = control w_pole^2 / (s^2 + s w_pole/q_pole + w_pole^2)
        control = V(x, vss) - V(high_pass_state, vss);
        I(pole, vss) <+ ddt(V(pole, vss)) / w_pole - V(pole_rate, vss);
        I(pole_rate, vss) <+ V(pole, vss) + V(pole_rate, vss) / q_pole
                             + ddt(V(pole_rate, vss)) / w_pole - control;

        // i = gm v_limit tanh(z + knee z^3/(1 + z^2)), z = pole/v_limit
        z = V(pole, vss) / v_limit;
        I(out, vss) <+ gm * v_limit * tanh(z + knee * z * z * z / (1 + z * z));

        // Yout = 1 / (1/(s c_out_series) + 1/(g_out + s c_out))
        I(out, vss) <+ g_out * V(out, vss) + c_out * ddt(V(out, vss));
        I(out, rfout) <+ c_out_series * ddt(V(out, rfout));
    end
endmodule
