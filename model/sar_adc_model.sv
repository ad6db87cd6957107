// sar_adc real-number model

`timescale 1ps / 1fs

// Coupled chain and comparator
// Every voltage is referred to the differential converter input. The held value is
//   held = s0 + s1 v + s2 v^2 + s3 v^3 + m v_prev + (a0 + a2 v^2) v' + n_ktc
// and the comparator sets cmp high when held - L - v_os(cmp, |d|) + n_cmp > 0, where the
// DAC level is
//   L = sum(up_k w_up_k) - sum(dn_k w_dn_k)
// with w_up and w_dn the thresholds of the whole chain (sampler, DAC and comparator nodes),
// v' the input slope at the sample, whose lag a0 + a2 v^2 grows with the input gates'
// resistance toward the ends, and v_os the comparator threshold, which follows the sign
// and the size |d| of the last decision. The sign decision adds k_s v' to the held value,
// the part of the input's slope that reaches the decision beyond the tracking lag.
module sar_adc_analog (
    input  real        vin,
    input  real        vin_slope,
    input  logic       ph1,
    input  logic       ph1e,
    input  logic       ph2,
    input  logic       rst,
    input  logic       clk_cmp,
    input  logic [8:0] up,
    input  logic [8:0] dn,
    output logic       cmp
);

    real sample_offset, sample_gain, sample_square, sample_cube, memory;
    real tracking_lag, tracking_lag_square;
    real up_weight [0:8];
    real dn_weight [0:8];
    real offset_after_low, offset_after_high, node_gain;
    real offset_after_large_low, offset_after_large_high, small_decision, large_decision;
    real sign_slope;
    real decision_1mv_ns, decision_tau_ns, decision_floor_ns, clock_to_output_ns;
    real period_ns;
    real ktc_sigma, comparator_sigma;

    real    held;
    real    slope_at_sample;
    real    previous_input;
    real    last_size;
    real    size_at_sample;
    logic   sign_next;
    integer noise_on;
    integer seed;
    logic   cmp_at_sample;
    real    mim_unit_sigma;
    integer mismatch_seed;

    // Read one named parameter
    function automatic real read_parameter(input integer handle, input string name);
        string  line;
        string  key;
        real    value;
        integer found;
        found = 0;
        value = 0.0;
        void'($rewind(handle));
        while (!found && $fgets(line, handle)) begin
            if ($sscanf(line, "%s %f", key, value) == 2 && key == name)
                found = 1;
        end
        if (!found)
            $fatal(1, "model: parameter %0s is missing", name);
        return value;
    endfunction

    // Read the unit capacitor's mismatch from the parameter file
    function automatic real read_mismatch(input string path);
        integer handle;
        real    value;
        handle = $fopen(path, "r");
        value = read_parameter(handle, "mim_unit_sigma");
        $fclose(handle);
        return value;
    endfunction

    // Draw a unit Gaussian
    function automatic real gaussian();
        return $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // Level of the DAC for a pair of bit vectors
    function automatic real dac_level(input logic [8:0] up_bits, input logic [8:0] dn_bits);
        real level;
        level = 0.0;
        for (int k = 0; k < 9; k++) begin
            if (up_bits[k]) level += up_weight[k];
            if (dn_bits[k]) level -= dn_weight[k];
        end
        return level;
    endfunction

    // Comparator threshold after a decision of a given sign and size
    // The threshold moves from its value after a small decision to its value after a large
    // one in proportion to the size, and stays at the ends outside them.
    function automatic real offset_after(input logic last, input real size);
        real after_small, after_large, weight;
        after_small = last ? offset_after_high : offset_after_low;
        after_large = last ? offset_after_large_high : offset_after_large_low;
        weight = (size - small_decision) / (large_decision - small_decision);
        if (weight < 0.0) weight = 0.0;
        if (weight > 1.0) weight = 1.0;
        return after_small + weight * (after_large - after_small);
    endfunction

    // Sign-first search on a held level, noise off
    // The search starts from cmp as it stood when the sample was taken.
    function automatic logic [9:0] search_code(input real level);
        logic       sign;
        logic [8:0] magnitude;
        logic [8:0] trial;
        logic       above;
        real        difference;
        real        size;
        difference = level + sign_slope * slope_at_sample - offset_after(cmp_at_sample, size_at_sample);
        sign = difference > 0.0;
        size = difference < 0.0 ? -difference : difference;
        above = sign;
        magnitude = '0;
        for (int k = 8; k >= 0; k--) begin
            trial = magnitude | (9'd1 << k);
            difference = sign ? level - dac_level(trial, '0) - offset_after(above, size)
                              : level - dac_level('0, trial) - offset_after(above, size);
            above = difference > 0.0;
            size = difference < 0.0 ? -difference : difference;
            if (above == sign) magnitude = trial;
        end
        return sign ? {1'b1, magnitude} : {1'b0, ~magnitude};
    endfunction

    // Held level of an input after the previous one
    function automatic real sampled(input real v, input real v_previous, input real slope);
        return sample_offset + sample_gain * v + sample_square * v * v
             + sample_cube * v * v * v + memory * v_previous
             + (tracking_lag + tracking_lag_square * v * v) * slope;
    endfunction

    // Load the parameters
    initial begin
        string  path;
        integer handle;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params file");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open %0s", path);
        sample_offset      = read_parameter(handle, "sample_offset");
        sample_gain        = read_parameter(handle, "sample_gain");
        sample_square      = read_parameter(handle, "sample_square");
        sample_cube        = read_parameter(handle, "sample_cube");
        memory             = read_parameter(handle, "memory");
        tracking_lag       = read_parameter(handle, "tracking_lag");
        tracking_lag_square = read_parameter(handle, "tracking_lag_square");
        for (int k = 0; k < 9; k++) begin
            up_weight[k] = read_parameter(handle, $sformatf("up_weight_%0d", k));
            dn_weight[k] = read_parameter(handle, $sformatf("dn_weight_%0d", k));
        end
        offset_after_low   = read_parameter(handle, "offset_after_low");
        offset_after_high  = read_parameter(handle, "offset_after_high");
        offset_after_large_low  = read_parameter(handle, "offset_after_large_low");
        offset_after_large_high = read_parameter(handle, "offset_after_large_high");
        small_decision     = read_parameter(handle, "small_decision");
        large_decision     = read_parameter(handle, "large_decision");
        sign_slope         = read_parameter(handle, "sign_slope");
        node_gain          = read_parameter(handle, "node_gain");
        decision_1mv_ns    = read_parameter(handle, "decision_1mv_ns");
        decision_tau_ns    = read_parameter(handle, "decision_tau_ns");
        decision_floor_ns  = read_parameter(handle, "decision_floor_ns");
        clock_to_output_ns = read_parameter(handle, "clock_to_output_ns");
        ktc_sigma          = read_parameter(handle, "ktc_sigma");
        comparator_sigma   = read_parameter(handle, "comparator_sigma");
        $fclose(handle);

        if (!$value$plusargs("model_period_ns=%f", period_ns)) period_ns = 1.0e3 / 120.0;
        if (!$value$plusargs("model_noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;

        // Draw the capacitor mismatch of each bit, if asked
        // A bit of n units varies by sigma_unit / sqrt(n) on each side, and the two sides
        // average, so each threshold moves by that over sqrt(2).
        if ($value$plusargs("model_mismatch_seed=%d", mismatch_seed)) begin
            mim_unit_sigma = read_mismatch(path);
            for (int k = 0; k < 9; k++) begin
                up_weight[k] *= 1.0 + mim_unit_sigma / $sqrt(2.0 * (1 << k))
                              * $itor($dist_normal(mismatch_seed, 0, 1000000)) / 1.0e6;
                dn_weight[k] *= 1.0 + mim_unit_sigma / $sqrt(2.0 * (1 << k))
                              * $itor($dist_normal(mismatch_seed, 0, 1000000)) / 1.0e6;
            end
        end
        if (large_decision <= small_decision)
            $fatal(1, "model: large_decision %g is not above small_decision %g", large_decision, small_decision);
        previous_input = 0.0;
        held = 0.0;
        slope_at_sample = 0.0;
        last_size = 0.0;
        size_at_sample = 0.0;
        sign_next = 1'b0;
        cmp = 1'b0;
    end

    // Take the sample as node X floats
    always @(negedge ph1e) begin
        held = sampled(vin, previous_input, vin_slope);
        slope_at_sample = vin_slope;
        cmp_at_sample = cmp;
        size_at_sample = last_size;
        sign_next = 1'b1;
        if (noise_on != 0) held += ktc_sigma * gaussian();
        previous_input = vin;
    end

    // Decide on each comparator clock
    // The decision lands after the clock flip-flop's delay and the regeneration time. One
    // that is not done by the next rising edge of clk, half a clock later, is lost, and cmp
    // keeps the last decision, as the output latch does.
    always @(posedge clk_cmp) begin : decide
        real    difference;
        real    overdrive;
        real    delay_ns;
        logic   result;

        if (ph2 && !rst && !ph1e)
            difference = held - dac_level(up, dn) - offset_after(cmp, last_size);
        else
            difference = -offset_after(cmp, last_size);
        if (sign_next) difference += sign_slope * slope_at_sample;
        sign_next = 1'b0;
        if (noise_on != 0) difference += comparator_sigma * gaussian();
        result = difference > 0.0;

        overdrive = node_gain * (difference < 0.0 ? -difference : difference);
        if (overdrive < 1.0e-15) overdrive = 1.0e-15;
        delay_ns = decision_1mv_ns + decision_tau_ns * $ln(1.0e-3 / overdrive);
        if (delay_ns < decision_floor_ns) delay_ns = decision_floor_ns;
        delay_ns += clock_to_output_ns;

        if (delay_ns < period_ns / 2.0) begin
            #(delay_ns * 1.0e3);
            cmp = result;
            last_size = difference < 0.0 ? -difference : difference;
        end
    end

endmodule

// Converter: the control logic and the analog chain
module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vin_slope,
    output logic [9:0] data,
    output logic       valid
);

    logic       ph1, ph1e, ph2, rst, cmp_en, clk_cmp, cmp;
    logic [8:0] up, dn;

    sar_ctrl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .ph1     (ph1),
        .ph1e    (ph1e),
        .ph2     (ph2),
        .rst     (rst),
        .cmp_en  (cmp_en),
        .up      (up),
        .dn      (dn),
        .data    (data),
        .valid   (valid)
    );

    // Clock the comparator from the core's flip-flop on the falling edge
    // Its delay from clk is counted in the decision time.
    always_ff @(negedge clk)
        clk_cmp <= cmp_en;

    sar_adc_analog analog (
        .vin       (vin),
        .vin_slope (vin_slope),
        .ph1     (ph1),
        .ph1e    (ph1e),
        .ph2     (ph2),
        .rst     (rst),
        .clk_cmp (clk_cmp),
        .up      (up),
        .dn      (dn),
        .cmp     (cmp)
    );

endmodule
