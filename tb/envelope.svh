// Oscillator envelope parameters
//
// Every figure below comes from the transistor-level whole-circuit wake-up runs of CI run F (extracted
// core) or from the same run's block benches, except where a line says otherwise. The Verilog-A model of
// tank, negative conductance and chip capacitance will supply these values once it exists, and this file
// will then be written from its fit.

// Tail DAC, I = UNIT_CURRENT (16 + M) 2^E
localparam real UNIT_CURRENT = 5e-6;

// Sensor, 4.7 uH with Rp = Q 2 pi f L at 4.04 MHz
localparam real SENSOR_L = 4.7e-6;
localparam real SENSOR_F = 4.04e6;

// Tank with the divider, 2 Rp C = 4.6 us at Q 40 (architecture, "Sequencing")
localparam real TANK_C = 480e-12;

// Loop gain at the regulated code, the design value (architecture, "Core and DAC equations")
// The steady amplitude follows A^2 proportional to LG - 1, so one 6.25 % current step moves it by about 9 %.
localparam real REGULATED_LOOP_GAIN = 1.5;

// Full-scale swing where the tank is rail-limited at Q 40 (design review, finding R5)
localparam real SWING_LIMIT = 1.2;

// Tank noise sqrt(kT/C) at 300 K, from which the envelope grows
localparam real NOISE_AMPLITUDE = 2.9e-6;

// VTH within 10 mV of TREF + 0.45 V after EN rises, a pin requirement
localparam real THRESHOLD_SETTLE_NS = 15000.0;

// Detector recovery after DRST falls, assumed and not run: more than the one cycle that the sequencer's
// timing rules out, less than the two that it allows. The comparator's verdict is random until then.
localparam real DETECTOR_RECOVERY_NS = 1500.0;

// Comparator output delay after the rising CLK edge, assumed and not run
localparam real COMPARATOR_DELAY_NS = 20.0;

// Run F figures for each corner and Q
//   code, amplitude: regulated code and final amplitude of the wake bench
//   trip: detector trip amplitude of the det bench at the corner, used in place of the nominal 0.47 V
//         (at tt it makes each regulated code of run F the lowest code that clears)
//   start: TREF start-up of the trefstart bench at the corner, before which the core does not run
//   wake: wake-up time of the wake bench, printed beside the testbench's own
task automatic run_figures(input int index, output string corner, output real q,
                           output int code, output real amplitude, output real trip,
                           output real start_ns, output real wake_ns);
    case (index)
        0: begin corner = "tt";      q = 10.0; code = 49; amplitude = 0.4566; trip = 0.4482; start_ns = 5889.0; wake_ns = 116503.0; end
        1: begin corner = "tt";      q = 20.0; code = 30; amplitude = 0.4662; trip = 0.4482; start_ns = 5889.0; wake_ns = 122503.0; end
        2: begin corner = "tt";      q = 40.0; code = 12; amplitude = 0.4534; trip = 0.4482; start_ns = 5889.0; wake_ns = 116503.0; end
        3: begin corner = "ss_cold"; q = 10.0; code = 48; amplitude = 0.4447; trip = 0.4521; start_ns = 7436.0; wake_ns = 116503.0; end
        4: begin corner = "ss_cold"; q = 40.0; code = 12; amplitude = 0.4486; trip = 0.4521; start_ns = 7436.0; wake_ns = 116503.0; end
        5: begin corner = "ff_hot";  q = 10.0; code = 51; amplitude = 0.4502; trip = 0.4404; start_ns = 6455.0; wake_ns = 119503.0; end
        6: begin corner = "ff_hot";  q = 40.0; code = 12; amplitude = 0.4396; trip = 0.4404; start_ns = 6455.0; wake_ns = 116503.0; end
        default: begin corner = "none"; q = 0.0; code = -1; amplitude = 0.0; trip = 0.0; start_ns = 0.0; wake_ns = 0.0; end
    endcase
endtask
