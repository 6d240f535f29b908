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

    // Describing function table of tanh, D(x) at x = k / DESCRIBING_DENSITY
    localparam int  DESCRIBING_DENSITY = 16;
    localparam int  DESCRIBING_POINTS = 512;
    localparam int  DESCRIBING_PHASES = 256;

    // Case under test
    bit    sensor = 1'b1;
    real   q = 20.0;
    real   trip = 0.45;
    real   start_ns = 0.0;
    integer seed = 1;

    // Model fit at the case's corner
    real unit_current = 5e-6;
    real core_gain = 0.5;
    real core_scale = 0.1;
    real core_exponent = 0.5;
    real tank_c = 480e-12;

    // Tank and detector state
    real amplitude = 0.0;
    real peak = 0.0;
    real enable_time = 0.0;
    real release_time = 0.0;
    real describing[0:DESCRIBING_POINTS];

    // Tabulate D(x) = (2 / (pi x)) integral over half a cycle of tanh(x sin p) sin p, by the midpoint rule
    initial begin
        real x, sum, phase;
        describing[0] = 1.0;
        for (int k = 1; k <= DESCRIBING_POINTS; k++) begin
            x = real'(k) / DESCRIBING_DENSITY;
            sum = 0.0;
            for (int i = 0; i < DESCRIBING_PHASES; i++) begin
                phase = (i + 0.5) * PI / DESCRIBING_PHASES;
                sum = sum + $tanh(x * $sin(phase)) * $sin(phase);
            end
            describing[k] = 2.0 / (PI * x) * sum * PI / DESCRIBING_PHASES;
        end
    end

    // Interpolate the table, and take D(x) as proportional to 1/x beyond it
    function automatic real describing_function(input real x);
        real position;
        int k;
        position = x * DESCRIBING_DENSITY;
        if (position >= DESCRIBING_POINTS)
            return describing[DESCRIBING_POINTS] * DESCRIBING_POINTS / position;
        k = int'($floor(position));
        return describing[k] + (position - k) * (describing[k + 1] - describing[k]);
    endfunction

    function automatic real tail_current(input logic [5:0] value);
        return unit_current * (16 + value[3:0]) * (1 << value[5:4]);
    endfunction

    function automatic real parallel_resistance();
        return q * 2.0 * PI * SENSOR_F * SENSOR_L;
    endfunction

    // Negative conductance of i = g I tanh(v / V_s), V_s = V_ref (I / I_ref)^n, at an amplitude
    function automatic real conductance(input logic [5:0] value, input real level);
        real current, scale;
        current = tail_current(value);
        scale = core_scale * $pow(current / REFERENCE_CURRENT, core_exponent);
        return core_gain * current / scale * describing_function(level / scale);
    endfunction

    // Small-signal loop gain G(0, I) Rp
    function automatic real loop_gain(input logic [5:0] value);
        return conductance(value, 0.0) * parallel_resistance();
    endfunction

    // Amplitude at which G(A, I) Rp = 1, by bisection, limited to the swing
    function automatic real steady_amplitude(input logic [5:0] value);
        real rp, low, high, middle;
        rp = parallel_resistance();
        if (!sensor || loop_gain(value) <= 1.0)
            return 0.0;
        low = 0.0;
        high = 4.0 / PI * core_gain * tail_current(value) * rp;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (conductance(value, middle) * rp > 1.0)
                low = middle;
            else
                high = middle;
        end
        middle = 0.5 * (low + high);
        return middle < SWING_LIMIT ? middle : SWING_LIMIT;
    endfunction

    // Relaxation time near the steady amplitude, 2 Rp C / (-A Rp dG/dA)
    function automatic real relaxation_time_ns(input logic [5:0] value);
        real rp, level, slope;
        rp = parallel_resistance();
        level = steady_amplitude(value);
        if (level <= 0.0)
            return 0.0;
        slope = (conductance(value, 1.001 * level) - conductance(value, 0.999 * level)) / (0.002 * level);
        return 1e9 * 2.0 * rp * tank_c / (-level * rp * slope);
    endfunction

    function automatic int lowest_clear_code();
        for (int value = 0; value < 64; value++)
            if (steady_amplitude(value[5:0]) > trip)
                return value;
        return 64;
    endfunction

    // Take a case's corner fit, Q, trip and TREF start-up
    task automatic load_case(input string corner, input real case_q, input real case_trip, input real case_start_ns);
        real chip_c;
        corner_fit(corner, unit_current, core_gain, core_scale, core_exponent, chip_c);
        tank_c = SENSOR_C + chip_c;
        sensor = 1'b1;
        q = case_q;
        trip = case_trip;
        start_ns = case_start_ns;
        amplitude = 0.0;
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

    // Step the envelope, dA/dt = A (G(A, I) Rp - 1) / (2 Rp C)
    always begin
        real rp, drive;
        #(STEP_NS);
        if (sensor) begin
            rp = parallel_resistance();
            drive = 0.0;
            if (EN === 1'b1 && !$isunknown(CODE) && $realtime - enable_time >= start_ns) begin
                if (amplitude < NOISE_AMPLITUDE)
                    amplitude = NOISE_AMPLITUDE;
                drive = conductance(CODE, amplitude) * rp;
            end
            amplitude = amplitude + STEP_NS * 1e-9 * amplitude * (drive - 1.0) / (2.0 * rp * tank_c);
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
