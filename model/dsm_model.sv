// Modulator real-number model
`timescale 1ns / 1ps

module dsm_model;

    localparam real PERIOD_NS = 250.0;
    localparam real FULL_SCALE = 0.6;
    localparam real VREF = 8.0 / 7.0 * FULL_SCALE;
    localparam real STEP = 2.0 * FULL_SCALE / 7.0;
    localparam real OSR = 20.0;
    localparam real PI = 3.14159265358979;
    localparam int UNITS = 8;
    localparam int COMPARATORS = 7;
    localparam int SWING_POINTS = 11;

    // Block figures, set by the bench's parameter file
    real ota1_swing_v [SWING_POINTS];
    real ota1_gain_db [SWING_POINTS];
    real ota2_swing_v [SWING_POINTS];
    real ota2_gain_db [SWING_POINTS];
    real integ1_feedback, integ2_feedback;
    real integ1_bw_mhz, integ2_bw_mhz;
    real ota1_slew_vus, ota2_slew_vus;
    real settle_ns;
    real summer_weight_i1, summer_weight_i2;
    real threshold_v [COMPARATORS];
    real threshold_sigma_v;
    real noise_uv;
    real unit_sigma;

    `include "model_params.svh"

    // Run settings
    integer clocks, bias_clock, sine_start, signal_bin, record;
    integer mismatch_seed, noise_seed;
    real level, amplitude;
    string codes_path;

    // Control logic, as in the transistor modulator
    logic clk = 1'b0;
    logic pd = 1'b1;
    logic bias_ok = 1'b0;
    logic [6:0] therm = '0;
    logic [7:0] dwa;
    logic [2:0] code;
    logic ready, rsti;

    dsm_ctrl ctrl (.clk(clk), .pd(pd), .bias_ok(bias_ok), .therm(therm), .dwa(dwa), .code(code),
                   .ready(ready), .rsti(rsti));

    // Fixed-seed normal draws (Box-Muller on $random), one stream for mismatch and one for noise
    integer mismatch_state, noise_state;

    function automatic real gauss(input integer first, input integer second);
        real u1, u2;
        u1 = ((first & 32'h7fffffff) + 0.5) / 2147483648.0;
        u2 = ((second & 32'h7fffffff) + 0.5) / 2147483648.0;
        gauss = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real mismatch_draw();
        mismatch_draw = gauss($random(mismatch_state), $random(mismatch_state));
    endfunction

    function automatic real noise_draw();
        noise_draw = gauss($random(noise_state), $random(noise_state));
    endfunction

    // Gain of OTA 1 or 2 at a differential output, interpolated in dB and extrapolated past the table
    function automatic real gain_at(input integer ota, input real out_v);
        int k;
        real low_v, high_v, low_db, high_db, db;
        k = 0;
        while (k < SWING_POINTS - 2 && out_v > (ota == 1 ? ota1_swing_v[k + 1] : ota2_swing_v[k + 1])) k++;
        low_v = ota == 1 ? ota1_swing_v[k] : ota2_swing_v[k];
        high_v = ota == 1 ? ota1_swing_v[k + 1] : ota2_swing_v[k + 1];
        low_db = ota == 1 ? ota1_gain_db[k] : ota2_gain_db[k];
        high_db = ota == 1 ? ota1_gain_db[k + 1] : ota2_gain_db[k + 1];
        db = low_db + (out_v - low_v) / (high_v - low_v) * (high_db - low_db);
        gain_at = db > 0.0 ? 10.0 ** (db / 20.0) : 1.0;
    endfunction

    // Output after a phase of slewing and linear settling towards a target
    // The closed-loop pole is the integrator's measured bandwidth in the integrating phase, as
    // the single-pole integrator of Kim and Yoo, "Design of a 67-dB DR, 1.2-V, 0.18-um Sigma-Delta
    // Modulator for WCDMA" (translated title), section II.5 and Appendix B, has it, with a slewing
    // start added for steps larger than slew times tau.
    function automatic real settle(input real start, input real target, input real slew_vus,
                                   input real bw_mhz);
        real step, tau, slew, linear, slewing;
        step = target - start;
        tau = 1.0e3 / (2.0 * PI * bw_mhz);
        slew = slew_vus * 1.0e-3;
        linear = slew * tau;
        if ($abs(step) <= linear) begin
            settle = target - step * $exp(-settle_ns / tau);
        end else begin
            slewing = $abs(step) / slew - tau;
            if (slewing >= settle_ns)
                settle = start + (step > 0.0 ? 1.0 : -1.0) * slew * settle_ns;
            else
                settle = target - (step > 0.0 ? 1.0 : -1.0) * linear * $exp(-(settle_ns - slewing) / tau);
        end
    endfunction

    // Finite-gain integrator step
    // V(n) = rho2 / rho1 V(n-1) + rho2 Q, with rho = A f / (1 + A f), f1 = Ci / (Ci + Cp) in the
    // hold phase and f2 = Ci / (Cs + Ci + Cp) in the integrating phase (Kim and Yoo, section II.4
    // and Appendix A). Q is the charge moved, over Ci. The bench gives f2, so Cp / Ci = 1 / f2 - 1 - Cs / Ci.
    function automatic real leaky(input real previous, input real charge, input real gain,
                                  input real feedback, input real sampling_over_integrating);
        real parasitic, hold_feedback, rho1, rho2;
        parasitic = 1.0 / feedback - 1.0 - sampling_over_integrating;
        hold_feedback = 1.0 / (1.0 + parasitic);
        rho1 = gain * hold_feedback / (1.0 + gain * hold_feedback);
        rho2 = gain * feedback / (1.0 + gain * feedback);
        leaky = rho2 / rho1 * previous + rho2 * charge;
    endfunction

    // Capacitors and thresholds of this sample
    real unit [UNITS];
    real centring, integrating1, sampling2, integrating2;
    real weight_x, weight_i1, weight_i2;
    real offset [COMPARATORS];

    task automatic draw_mismatch();
        real sum;
        mismatch_state = mismatch_seed;
        for (int i = 0; i < UNITS; i++) unit[i] = 1.0 + unit_sigma * mismatch_draw();
        centring = 1.0 + unit_sigma * $sqrt(2.0) * mismatch_draw();
        sum = 0.0;
        for (int i = 0; i < UNITS; i++) sum += 1.0 + unit_sigma * mismatch_draw();
        integrating1 = sum;
        sampling2 = 2.0 + unit_sigma * $sqrt(2.0) * mismatch_draw();
        integrating2 = 2.0 + unit_sigma * $sqrt(2.0) * mismatch_draw();
        // the thresholds are measured at X, so the integrators' weights are relative to X's
        weight_x = 1.0 + unit_sigma / $sqrt(2.0) * mismatch_draw();
        weight_i1 = summer_weight_i1 * (1.0 + unit_sigma / $sqrt(2.0) * mismatch_draw());
        weight_i2 = summer_weight_i2 * (1.0 + unit_sigma / $sqrt(2.0) * mismatch_draw());
        for (int k = 0; k < COMPARATORS; k++) offset[k] = threshold_sigma_v * mismatch_draw();
    endtask

    // Loop state
    real i1 = 0.0, i2 = 0.0;
    real i1_peak = 0.0, i2_peak = 0.0;
    real x, x_sampled, u, charge, target;
    integer codes_file;

    function automatic real input_at(integer n);
        input_at = level * FULL_SCALE;
        if (n >= sine_start)
            input_at += amplitude * FULL_SCALE * $sin(2.0 * PI * signal_bin * (n - sine_start + 0.5) / record);
    endfunction

    initial begin
        // read the run settings
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "clocks not given");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "codes file not given");
        if (!$value$plusargs("bias_clock=%d", bias_clock)) bias_clock = 12;
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("signal_bin=%d", signal_bin)) signal_bin = 1;
        if (!$value$plusargs("record=%d", record)) record = 8192;
        if (!$value$plusargs("sine_start=%d", sine_start)) sine_start = 64;
        if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 1;
        if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;

        // take the block figures, then any override of the run
        load_parameters();
        void'($value$plusargs("unit_sigma=%f", unit_sigma));
        if ($test$plusargs("noiseless")) noise_uv = 0.0;
        draw_mismatch();
        noise_state = noise_seed;
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);

        // release power-down; the bias block is ready after bias_clock clocks
        #(PERIOD_NS / 2) pd = 1'b0;
        for (integer n = 0; n < clocks; n++) begin
            // rising edge: the logic registers the code and advances the pointer
            bias_ok = n >= bias_clock;
            #(PERIOD_NS / 2) clk = 1'b1;
            #1;
            $fdisplay(codes_file, "%0d %0d %.6f %.6f", code, ready, i1, i2);

            // phase 1: the second integrator integrates I1, the array and the summer sample X
            if (rsti) i2 = 0.0;
            else begin
                charge = sampling2 / integrating2 * i1;
                target = leaky(i2, charge, gain_at(2, i2 + charge),
                               integ2_feedback, sampling2 / integrating2);
                i2 = settle(i2, target, ota2_slew_vus, integ2_bw_mhz);
            end
            x = input_at(n);
            x_sampled = x + noise_uv * 1.0e-6 * $sqrt(OSR) * noise_draw();
            u = weight_x * x + weight_i1 * i1 + weight_i2 * i2;

            // falling edge: the comparators latch on the summer
            #(PERIOD_NS / 2 - 1) clk = 1'b0;
            for (int k = 0; k < COMPARATORS; k++) therm[k] = u > threshold_v[k] + offset[k];
            #1;

            // phase 2: the first integrator takes X less the DAC units that DWA selects
            if (rsti) i1 = 0.0;
            else begin
                charge = -centring * VREF;
                for (int i = 0; i < UNITS; i++)
                    charge += unit[i] * (x_sampled - (dwa[i] ? VREF : -VREF));
                charge = charge / integrating1;
                target = leaky(i1, charge, gain_at(1, i1 + charge),
                               integ1_feedback, (UNITS + 0.5) / UNITS);
                i1 = settle(i1, target, ota1_slew_vus, integ1_bw_mhz);
            end
            if (n >= 96) begin
                if ($abs(i1) > i1_peak) i1_peak = $abs(i1);
                if ($abs(i2) > i2_peak) i2_peak = $abs(i2);
            end
            #(PERIOD_NS / 2 - 2);
        end
        $fclose(codes_file);
        $display("i1_peak_mv = %.2f", i1_peak * 1.0e3);
        $display("i2_peak_mv = %.2f", i2_peak * 1.0e3);
        $finish;
    end

endmodule
