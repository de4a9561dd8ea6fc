// tidysine behavioural model

`include "disciplines.vams"
`include "constants.vams"

module tidysine(VDD, VSS, VDDD, VREF, INP, INN, OUTP, OUTN, TBUSP, TBUSN,
                BIAS_EN, TE0, TE1, TE2, TE3, BIAS_OK_L, VDDD_OK_L);
    inout VDD, VSS, VDDD, VREF, INP, INN, OUTP, OUTN, TBUSP, TBUSN;
    inout BIAS_EN, TE0, TE1, TE2, TE3, BIAS_OK_L, VDDD_OK_L;
    electrical VDD, VSS, VDDD, VREF, INP, INN, OUTP, OUTN, TBUSP, TBUSN;
    electrical BIAS_EN, TE0, TE1, TE2, TE3, BIAS_OK_L, VDDD_OK_L;
    electrical bias;

    // Network law, fitted at the temperature tfit
    parameter integer network_size = 6 from [4:20];
    parameter real alpha = 2.9 from (0:inf);
    parameter real eb = 0.075 from (0:inf);
    parameter real angle_scale = 1.0 from (0:inf);
    parameter real angle_offset = 0.0;
    parameter real amplitude = 1.0 from (0:inf);
    parameter real output_offset = 0.0;
    parameter real tfit = 27.0;
    parameter real tc_angle_scale = 0.0;
    parameter real tc_amplitude = 0.0;
    parameter real tc_alpha = 0.0;
    parameter real tc2_alpha = 0.0;

    // Supply current: a fixed share and the share that follows the tail current I_E, both at tfit and
    // the nominal VREF
    parameter real supply_current = 0.9e-3 from [0:inf);
    parameter real tail_supply_current = 0.45e-3 from [0:inf);

    // Pins
    parameter real vref_nominal = 1.2 from (0:inf);
    parameter real input_deg_per_volt = 100.0 from (0:inf);
    parameter real input_resistance = 80e3 from (0:inf);
    parameter real vcmi = 0.6;
    parameter real vcmb = 1.4;
    parameter real vref_resistance = 700e3 from (0:inf);
    parameter real output_cm = 0.9;
    parameter real output_resistance = 20.0 from (0:inf);
    parameter real logic_resistance = 1e3 from (0:inf);
    parameter real switch_resistance = 3e3 from (0:inf);
    parameter real series_resistance = 100e3 from [0:inf);
    parameter real off_conductance = 1e-12 from [0:inf);

    // Start-up and detectors
    parameter real bias_tau = 2e-6 from (0:inf);
    parameter real bias_ok_level = 0.9 from (0:1);
    parameter real vref_detect = 0.6;
    parameter real vdd_detect = 2.2;
    parameter real vddd_detect = 0.7;
    parameter real edge_width = 0.01 from (0:inf);

    real vdd, vddd, vref, temperature_k, temperature_change, alpha_t, scale_t, amplitude_t;
    real angle_in, x, exponent, largest, numerator, denominator, law, law_at_90, law_at_90_fit, sign;
    real vdd_ok, vddd_ok, enabled, vref_ok, ready_bias, bias_ok, diff;
    real string_voltage, leg_drop, channel0_closed, channel1_closed, channel2_closed, channel3_closed;
    real switch_conductance, series_conductance;
    integer n;

    analog function real step;
        input v, width;
        real v, width;
        step = 0.5 * (1.0 + tanh(v / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vddd = V(VDDD, VSS);
        vref = max(V(VREF, VSS), 1e-3);

        // Detect the supplies and VREF
        vdd_ok = step(vdd - vdd_detect, 10 * edge_width);
        vddd_ok = vdd_ok * step(vddd - vddd_detect, edge_width);
        enabled = vddd_ok * step(V(BIAS_EN, VSS) - vddd / 2, edge_width);
        vref_ok = step(V(VREF, VSS) - vref_detect, edge_width);

        // Start the bias through an RC
        I(bias) <+ (V(bias) - enabled) / 1e3;
        I(bias) <+ ddt(V(bias)) * bias_tau / 1e3;
        ready_bias = min(max(V(bias), 0.0), 1.0);
        bias_ok = vref_ok * step(ready_bias - bias_ok_level, edge_width);

        // Scale with temperature and VREF
        temperature_k = $temperature;
        temperature_change = temperature_k - tfit - `P_CELSIUS0;
        // Alpha is E_B/V_T with E_B = VREF/16, so it goes as VREF/T, with a correction for the r_e and
        // self-heating that the fit takes up
        alpha_t = alpha * vref / vref_nominal * (tfit + `P_CELSIUS0) / temperature_k
                  * (1.0 + tc_alpha * temperature_change + tc2_alpha * temperature_change * temperature_change);
        scale_t = angle_scale * (1.0 + tc_angle_scale * temperature_change);
        amplitude_t = amplitude * (1.0 + tc_amplitude * temperature_change);

        // Network angle in radians; E_B = VREF/16 sets the scale, so it goes as 1/VREF
        angle_in = input_deg_per_volt * V(INP, INN);
        x = `M_PI / 180.0 * (scale_t * angle_in * vref_nominal / vref + angle_offset);

        // Equation A.9, with the largest exponent taken out of both sums
        largest = 0.0;
        for (n = 1; n <= network_size; n = n + 1) begin
            exponent = alpha_t * (n - 1) * ((network_size - n) / 2.0 + x / `M_PI);
            largest = max(largest, exponent);
        end
        numerator = 0.0;
        denominator = 0.0;
        for (n = 1; n <= network_size; n = n + 1) begin
            exponent = alpha_t * (n - 1) * ((network_size - n) / 2.0 + x / `M_PI) - largest;
            sign = (n % 2 == 0) ? 1.0 : -1.0;
            numerator = numerator + sign * exp(exponent);
            denominator = denominator + exp(exponent);
        end
        law = numerator / denominator;

        // The Y network at 90 deg, which the amplitude loop holds at VREF/R_A
        largest = 0.0;
        for (n = 1; n <= network_size; n = n + 1) begin
            exponent = alpha_t * (n - 1) * ((network_size - n) / 2.0 + 0.5);
            largest = max(largest, exponent);
        end
        numerator = 0.0;
        denominator = 0.0;
        for (n = 1; n <= network_size; n = n + 1) begin
            exponent = alpha_t * (n - 1) * ((network_size - n) / 2.0 + 0.5) - largest;
            sign = (n % 2 == 0) ? 1.0 : -1.0;
            numerator = numerator + sign * exp(exponent);
            denominator = denominator + exp(exponent);
        end
        law_at_90 = numerator / denominator;

        // The same at the fitted alpha, for the supply current's tail share
        largest = 0.0;
        for (n = 1; n <= network_size; n = n + 1) begin
            exponent = alpha * (n - 1) * ((network_size - n) / 2.0 + 0.5);
            largest = max(largest, exponent);
        end
        numerator = 0.0;
        denominator = 0.0;
        for (n = 1; n <= network_size; n = n + 1) begin
            exponent = alpha * (n - 1) * ((network_size - n) / 2.0 + 0.5) - largest;
            sign = (n % 2 == 0) ? 1.0 : -1.0;
            numerator = numerator + sign * exp(exponent);
            denominator = denominator + exp(exponent);
        end
        law_at_90_fit = numerator / denominator;

        // Drive the output, at its power-down level until the bias runs
        diff = ready_bias * (amplitude_t * vref / vref_nominal * law / law_at_90 + output_offset);
        I(OUTP, VSS) <+ (V(OUTP, VSS) - ready_bias * (output_cm + diff / 2)) / output_resistance;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - ready_bias * (output_cm - diff / 2)) / output_resistance;

        // Load the input and the reference
        I(INP, VSS) <+ (V(INP, VSS) - ready_bias * vcmi) / input_resistance;
        I(INN, VSS) <+ (V(INN, VSS) - ready_bias * vcmi) / input_resistance;
        I(VREF, VSS) <+ V(VREF, VSS) / vref_resistance;

        // Report BIAS_OK and VDDD_OK at the logic level
        I(BIAS_OK_L, VSS) <+ (V(BIAS_OK_L, VSS) - vddd * vddd_ok * bias_ok) / logic_resistance;
        I(VDDD_OK_L, VSS) <+ (V(VDDD_OK_L, VSS) - vddd * vddd_ok) / logic_resistance;

        // Close the test channels; VDDD_OK low opens every one
        channel0_closed = vddd_ok * step(V(TE0, VSS) - vddd / 2, edge_width);
        channel1_closed = vddd_ok * step(V(TE1, VSS) - vddd / 2, edge_width);
        channel2_closed = vddd_ok * step(V(TE2, VSS) - vddd / 2, edge_width);
        channel3_closed = vddd_ok * step(V(TE3, VSS) - vddd / 2, edge_width);
        switch_conductance = 1.0 / switch_resistance;
        series_conductance = 1.0 / (switch_resistance + series_resistance);

        // Read the string ends and the drop across the two R_u legs, VREF/2 or 8 E_B
        // XL falls below XR as the angle rises, since the higher positions take the tail
        string_voltage = -ready_bias * (network_size - 1) * eb * vref / vref_nominal * x / `M_PI;
        leg_drop = ready_bias * 8.0 * eb * vref / vref_nominal;

        // Drive the test bus
        // Channel 2 gives TBUSP the VSUM node, which sits at VREF only while the amplitude loop runs, and
        // TBUSN the VREF pin itself. The two sides differ on purpose.
        I(TBUSP, VSS) <+ channel0_closed * switch_conductance
                         * (V(TBUSP, VSS) - ready_bias * (output_cm + diff / 2))
                       + channel1_closed * switch_conductance
                         * (V(TBUSP, VSS) - ready_bias * (vcmb + string_voltage / 2))
                       + channel2_closed * series_conductance * (V(TBUSP, VSS) - ready_bias * vref)
                       + channel3_closed * series_conductance * (V(TBUSP, VSS) - leg_drop)
                       + off_conductance * V(TBUSP, VSS);
        I(TBUSN, VSS) <+ channel0_closed * switch_conductance
                         * (V(TBUSN, VSS) - ready_bias * (output_cm - diff / 2))
                       + channel1_closed * switch_conductance
                         * (V(TBUSN, VSS) - ready_bias * (vcmb - string_voltage / 2))
                       + channel2_closed * series_conductance * (V(TBUSN, VSS) - vref)
                       + channel3_closed * series_conductance * V(TBUSN, VSS)
                       + off_conductance * V(TBUSN, VSS);

        // Hold the logic inputs and the supplies with a small load
        I(BIAS_EN, VSS) <+ off_conductance * V(BIAS_EN, VSS);
        I(TE0, VSS) <+ off_conductance * V(TE0, VSS);
        I(TE1, VSS) <+ off_conductance * V(TE1, VSS);
        I(TE2, VSS) <+ off_conductance * V(TE2, VSS);
        I(TE3, VSS) <+ off_conductance * V(TE3, VSS);
        // The amplitude loop sets I_E = VREF/(R_A eta), and eta is the Y network's output at 90 deg
        I(VDD, VSS) <+ ready_bias * vdd_ok
                       * (supply_current + tail_supply_current * vref / vref_nominal * law_at_90_fit / law_at_90)
                       + off_conductance * vdd;
        I(VDDD, VSS) <+ off_conductance * vddd;
    end
endmodule
