// Armwake behavioural model

`include "constants.vams"
`include "disciplines.vams"

module armwake(IN, OUTP, OUTN, EN, VDD, VSS);
    inout IN, OUTP, OUTN, EN, VDD, VSS;
    electrical IN, OUTP, OUTN, EN, VDD, VSS;
    electrical first_rate, first_pair, first, ctle_low, ctle_boost, ctle, swing_rate, swing, bias;

    // first stage
    parameter real first_transimpedance_ohm = 8.66e3 from (0:inf);
    parameter real first_pole_hz = 540e6 from (0:inf);
    parameter real first_pole_q = 0.48 from (0:inf);
    parameter real first_zero_hz = 1.45e9 from (0:inf);
    parameter real first_far_pole_hz = 2.9e9 from (0:inf);

    // CTLE
    parameter real ctle_transconductance_s = 225e-6 from (0:inf);
    parameter real ctle_low_zero_hz = 210e6 from (0:inf);
    parameter real ctle_low_pole_hz = 690e6 from (0:inf);
    parameter real ctle_zero_hz = 235e6 from (0:inf);
    parameter real ctle_pole_hz = 575e6 from (0:inf);
    parameter real ctle_second_zero_hz = 1.2e9 from (0:inf);
    parameter real ctle_second_pole_hz = 1.96e9 from (0:inf);

    // final stage
    parameter real final_transimpedance_ohm = 1.87e3 from (0:inf);
    parameter real final_pole_hz = 3.16e9 from (0:inf);
    parameter real final_pole_q = 0.79 from (0:inf);
    parameter real outp_swing_share = 0.12 from [0:1];

    // levels and offset
    parameter real input_bias_v = 0.88;
    parameter real input_offset_a = 0;
    parameter real output_common_mode_v = 0.88;
    parameter real input_resistance_ohm = 1 from (0:inf);
    parameter real output_resistance_ohm = 1 from (0:inf);

    // supply and wake-up
    parameter real supply_current_a = 3.6e-3 from [0:inf);
    parameter real wake_tau_s = 8e-9 from (0:inf);
    parameter real enable_width_v = 0.05 from (0:inf);

    // input-referred noise
    parameter real noise_white_a2_hz = 3e-23 from [0:inf);
    parameter real noise_flicker_a2 = 0 from [0:inf);

    real signal, enabled, ctle_current, difference;

    analog begin
        // virtual-ground input
        // IN is held at its bias through a small resistance, so the poles are those measured with the
        // photodiode and pad on IN, and the model holds for that input capacitance only.
        I(IN, VSS) <+ (V(IN, VSS) - input_bias_v) / input_resistance_ohm;
        signal = (V(IN, VSS) - input_bias_v) / input_resistance_ohm + input_offset_a;

        // input-referred noise
        // ngspice evaluates these in .noise only, so transients stay noiseless.
        I(IN, VSS) <+ white_noise(noise_white_a2_hz, "input_white");
        I(IN, VSS) <+ flicker_noise(noise_flicker_a2, 1, "input_flicker");

        // bias restart following EN
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / enable_width_v));
        I(bias) <+ V(bias) + wake_tau_s * ddt(V(bias)) - enabled;

        // first stage, a pole pair, then a zero and a far pole
        I(first_rate) <+ V(first_rate) - ddt(V(first_pair)) / (`M_TWO_PI * first_pole_hz);
        I(first_pair) <+ V(first_pair) + V(first_rate) / first_pole_q
                         + ddt(V(first_rate)) / (`M_TWO_PI * first_pole_hz) - first_transimpedance_ohm * signal;
        I(first) <+ V(first) + ddt(V(first)) / (`M_TWO_PI * first_far_pole_hz)
                    - V(first_pair) - ddt(V(first_pair)) / (`M_TWO_PI * first_zero_hz);

        // CTLE, three zero and pole sections
        I(ctle_low) <+ V(ctle_low) + ddt(V(ctle_low)) / (`M_TWO_PI * ctle_low_pole_hz)
                           - V(first) - ddt(V(first)) / (`M_TWO_PI * ctle_low_zero_hz);
        I(ctle_boost) <+ V(ctle_boost) + ddt(V(ctle_boost)) / (`M_TWO_PI * ctle_pole_hz)
                         - V(ctle_low) - ddt(V(ctle_low)) / (`M_TWO_PI * ctle_zero_hz);
        I(ctle) <+ V(ctle) + ddt(V(ctle)) / (`M_TWO_PI * ctle_second_pole_hz)
                   - V(ctle_boost) - ddt(V(ctle_boost)) / (`M_TWO_PI * ctle_second_zero_hz);
        ctle_current = ctle_transconductance_s * V(ctle);

        // final stage, one pole pair
        I(swing_rate) <+ V(swing_rate) - ddt(V(swing)) / (`M_TWO_PI * final_pole_hz);
        I(swing) <+ V(swing) + V(swing_rate) / final_pole_q + ddt(V(swing_rate)) / (`M_TWO_PI * final_pole_hz)
                    - final_transimpedance_ohm * ctle_current;
        difference = V(swing);

        // outputs and supply, scaled by the bias state
        I(OUTP, VSS) <+ (V(OUTP, VSS) - V(bias) * (output_common_mode_v + outp_swing_share * difference))
                        / output_resistance_ohm;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - V(bias) * (output_common_mode_v - (1 - outp_swing_share) * difference))
                        / output_resistance_ohm;
        I(VDD, VSS) <+ V(bias) * supply_current_a;
    end
endmodule
