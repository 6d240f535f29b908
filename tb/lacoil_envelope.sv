// lacoil oscillator envelope and detector
`timescale 1ns/1ps

module lacoil_envelope (
    input  logic       CLK,
    input  logic       EN,
    input  logic       DRST,
    input  logic [5:0] CODE,
    output logic       CMP
);

    `include "envelope.svh"

    localparam real STEP_NS = 10.0;
    localparam real PI = 3.14159265358979;

    // Case under test
    bit    sensor = 1'b1;
    real   q = 20.0;
    real   critical_current = 1e-3;
    real   saturation = 0.5;
    real   trip = 0.45;
    real   start_ns = 0.0;
    integer seed = 1;

    // Tank and detector state
    real amplitude = 0.0;
    real peak = 0.0;
    real enable_time = 0.0;
    real release_time = 0.0;

    function automatic real tail_current(input logic [5:0] value);
        return UNIT_CURRENT * (16 + value[3:0]) * (1 << value[5:4]);
    endfunction

    function automatic real loop_gain(input logic [5:0] value);
        return tail_current(value) / critical_current;
    endfunction

    function automatic real steady_amplitude(input logic [5:0] value);
        real gain;
        gain = loop_gain(value);
        if (!sensor || gain <= 1.0)
            return 0.0;
        return (saturation * $sqrt(gain - 1.0) < SWING_LIMIT) ? saturation * $sqrt(gain - 1.0) : SWING_LIMIT;
    endfunction

    // Relaxation time near the steady amplitude, Rp C LG / (LG - 1)
    function automatic real relaxation_time_ns(input logic [5:0] value);
        real gain;
        gain = loop_gain(value);
        return 1e9 * q * 2.0 * PI * SENSOR_F * SENSOR_L * TANK_C * gain / (gain - 1.0);
    endfunction

    function automatic int lowest_clear_code();
        for (int value = 0; value < 64; value++)
            if (steady_amplitude(value[5:0]) > trip)
                return value;
        return 64;
    endfunction

    // Fit the envelope to a run's regulated code and amplitude
    task automatic load_run(input int index);
        string corner;
        real run_q, run_amplitude, run_trip, run_start, run_wake;
        int run_code;
        run_figures(index, corner, run_q, run_code, run_amplitude, run_trip, run_start, run_wake);
        sensor = 1'b1;
        q = run_q;
        critical_current = tail_current(run_code[5:0]) / REGULATED_LOOP_GAIN;
        saturation = run_amplitude / $sqrt(REGULATED_LOOP_GAIN - 1.0);
        trip = run_trip;
        start_ns = run_start;
        amplitude = 0.0;
    endtask

    // Interpolate two runs of one corner on log Q
    task automatic load_between(input int low, input int high, input real target_q);
        real low_current, low_saturation, low_q;
        real weight;
        load_run(low);
        low_current = critical_current;
        low_saturation = saturation;
        low_q = q;
        load_run(high);
        weight = $ln(target_q / low_q) / $ln(q / low_q);
        critical_current = $exp((1.0 - weight) * $ln(low_current) + weight * $ln(critical_current));
        saturation = $exp((1.0 - weight) * $ln(low_saturation) + weight * $ln(saturation));
        q = target_q;
    endtask

    // Remove the sensor, so that the tank never grows
    task automatic load_open();
        sensor = 1'b0;
        amplitude = 0.0;
    endtask

    // Track enable and the detector reset
    always @(posedge EN)
        enable_time = $realtime;

    always @(negedge DRST)
        release_time = $realtime;

    // Step the envelope, dA/dt = A (G(A) Rp - 1) / (2 Rp C) with G(A) = G0 / (1 + (A / saturation)^2)
    always begin
        real rp, gain, ratio;
        #(STEP_NS);
        if (sensor) begin
            rp = q * 2.0 * PI * SENSOR_F * SENSOR_L;
            gain = 0.0;
            if (EN === 1'b1 && !$isunknown(CODE) && $realtime - enable_time >= start_ns)
                gain = loop_gain(CODE);
            ratio = amplitude / saturation;
            if (amplitude < NOISE_AMPLITUDE && gain > 0.0)
                amplitude = NOISE_AMPLITUDE;
            amplitude = amplitude + STEP_NS * 1e-9 * amplitude * (gain / (1.0 + ratio * ratio) - 1.0) / (2.0 * rp * TANK_C);
            if (amplitude > SWING_LIMIT)
                amplitude = SWING_LIMIT;
        end

        // Discharge the peak follower while DRST is high, then hold the largest amplitude
        // The held peak does not droop, which is the pessimistic case for a decaying envelope.
        if (DRST !== 1'b0)
            peak = 0.0;
        else if (amplitude > peak)
            peak = amplitude;
    end

    // Evaluate on the rising CLK edge, with the latch forced low while EN is low
    always @(posedge CLK) begin
        logic verdict;
        if (EN === 1'b1) begin
            if ($realtime - enable_time >= THRESHOLD_SETTLE_NS && DRST === 1'b0
                    && $realtime - release_time >= DETECTOR_RECOVERY_NS)
                verdict = peak > trip;
            else
                verdict = $random(seed) & 1;
            fork
                begin
                    #(COMPARATOR_DELAY_NS);
                    if (EN === 1'b1)
                        CMP = verdict;
                end
            join_none
        end
    end

    always @(EN)
        if (EN !== 1'b1)
            CMP = (EN === 1'b0) ? 1'b0 : 1'bx;

endmodule
