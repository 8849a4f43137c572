// ticquad behavioural model

`include "constants.vams"
`include "disciplines.vams"

module ticquad_model(vdda, vssa, en, vtune, bank0, bank1, bank2, lo_ip, lo_in, lo_qp, lo_qn);
    inout vdda, vssa;
    input en, vtune, bank0, bank1, bank2;
    output lo_ip, lo_in, lo_qp, lo_qn;
    electrical vdda, vssa, en, vtune, bank0, bank1, bank2, lo_ip, lo_in, lo_qp, lo_qn;

    // State nodes: bias share, tank amplitude (V) and I phase (cycles)
    electrical bias, amplitude, phase;

    // Tank
    parameter real inductance = 2e-9 from (0:inf);
    parameter real cap_fixed = 2.1e-12 from (0:inf);
    parameter real cap_step = 0.1e-12 from [0:inf);
    parameter real cap_varactor = 0.2e-12 from [0:inf);
    parameter real vtune_mid = 0.9;
    parameter real vtune_width = 0.5 from (0:inf);
    parameter real quality = 6 from (0:inf);

    // Start-up envelope
    parameter real bias_time = 10e-9 from (0:inf);
    parameter real growth_rate = 5e8 from (0:inf);
    parameter real swing = 0.5 from (0:inf);
    parameter real swing_rest = 1e-4 from (0:inf);

    // Quadrature and outputs
    parameter real lead = 90;
    parameter real logic_threshold = 0.9;
    parameter real squaring = 0.05 from (0:inf);

    // Time scale of the state equations, which keeps their matrix entries near one
    localparam real scale = 1e-9;

    real enable, code, cap, freq, omega, decay, rate, share, a;

    analog begin
        // Read the digital pins
        enable = 0.5 * (1 + tanh((V(en, vssa) - logic_threshold) / 0.05));
        code = 0.5 * (1 + tanh((V(bank0, vssa) - logic_threshold) / 0.05))
             + 1.0 * (1 + tanh((V(bank1, vssa) - logic_threshold) / 0.05))
             + 2.0 * (1 + tanh((V(bank2, vssa) - logic_threshold) / 0.05));

        // Tank capacitance and frequency
        cap = cap_fixed + cap_step * code - cap_varactor * tanh((V(vtune, vssa) - vtune_mid) / vtune_width);
        freq = 1 / (2 * `M_PI * sqrt(inductance * cap));
        omega = 2 * `M_PI * freq;

        // Bias settles with one time constant after EN
        share = V(bias);
        I(bias) <+ scale * (V(bias) - enable);
        I(bias) <+ ddt(scale * bias_time * V(bias));

        // Amplitude: the tank decays at omega/2Q with no bias, grows at growth_rate
        // with the full bias, and limits at swing; the rest term holds swing_rest
        decay = omega / (2 * quality);
        rate = (growth_rate + decay) * share - decay;
        a = V(amplitude);
        I(amplitude) <+ ddt(scale * a);
        I(amplitude) <+ -scale * ((rate - growth_rate * a * a / (swing * swing)) * a + decay * swing_rest);

        // Phase of I in cycles
        I(phase) <+ ddt(scale * V(phase));
        I(phase) <+ -scale * freq;

        // LO buffers square the tank signal, held low with EN low; Q lags I by lead
        V(lo_ip, vssa) <+ enable * V(vdda, vssa) * 0.5 * (1 + tanh(a * cos(2 * `M_PI * V(phase)) / squaring));
        V(lo_in, vssa) <+ enable * V(vdda, vssa) * 0.5 * (1 - tanh(a * cos(2 * `M_PI * V(phase)) / squaring));
        V(lo_qp, vssa) <+ enable * V(vdda, vssa) * 0.5 * (1 + tanh(a * cos(2 * `M_PI * (V(phase) - lead / 360)) / squaring));
        V(lo_qn, vssa) <+ enable * V(vdda, vssa) * 0.5 * (1 - tanh(a * cos(2 * `M_PI * (V(phase) - lead / 360)) / squaring));
    end
endmodule
