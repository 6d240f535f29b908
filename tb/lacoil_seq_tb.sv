// lacoil sequencer testbench
`timescale 1ns/1ps

module lacoil_seq_tb;

    `include "envelope.svh"

    // Bench timing, with the specification's wake-up limit
    localparam real CYCLE_NS = 1000.0;
    localparam real POLL_NS = 100.0;
    localparam real WAKE_LIMIT_NS = 150000.0;
    localparam real SEARCH_TIMEOUT_NS = 250000.0;
    localparam real HOLD_NS = 30000.0;
    localparam real POWER_DOWN_NS = 20000.0;
    localparam real STOP_NS = 20000.0;
    localparam real MID_CYCLE_NS = 300.0;
    localparam real SETTLED_RATIO = 0.10;
    localparam int  CASES = 8;
    localparam int  TRIALS = 6;

    // The sequencer's encoding of TRIAL, read to record each decision
    localparam logic [2:0] TRIAL_STATE = 3'd3;

    logic       CLK = 1'b1;
    logic       EN;
    logic       CMP;
    logic [5:0] CODE;
    logic       DRST;
    logic       READY;
    logic       NOOSC;

    bit  clock_running = 1'b1;
    bit  watching = 1'b0;
    int  checks = 0;
    int  failures = 0;
    int  unknown_outputs = 0;
    real enable_time = 0.0;
    int  trial_codes[$];
    bit  trial_clear[$];

    lacoil_seq dut (
        .CLK(CLK), .EN(EN), .CMP(CMP), .CODE(CODE), .DRST(DRST), .READY(READY), .NOOSC(NOOSC)
    );

    lacoil_envelope envelope (
        .CLK(CLK), .EN(EN), .DRST(DRST), .CODE(CODE), .CMP(CMP)
    );

    // Clock, 1 MHz, rising on whole microseconds while it runs
    always begin
        #(CYCLE_NS / 2);
        if (clock_running)
            CLK = ~CLK;
    end

    // Count and print one check
    task automatic check(input bit pass, input string name, input string detail);
        checks++;
        if (!pass)
            failures++;
        $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    endtask

    function automatic string outputs();
        return $sformatf("CODE %0d, DRST %b, READY %b, NOOSC %b, CMP %b", CODE, DRST, READY, NOOSC, CMP);
    endfunction

    function automatic bit powered_down();
        return CODE === 6'd0 && DRST === 1'b1 && READY === 1'b0 && NOOSC === 1'b0 && CMP === 1'b0;
    endfunction

    // Reset test
    task automatic count_unknowns(input string moment);
        if ($isunknown(CODE))
            report_unknown("CODE", moment);
        if ($isunknown(DRST))
            report_unknown("DRST", moment);
        if ($isunknown(READY))
            report_unknown("READY", moment);
        if ($isunknown(NOOSC))
            report_unknown("NOOSC", moment);
    endtask

    task automatic report_unknown(input string name, input string moment);
        unknown_outputs++;
        $display("unknown %s at %0.3f us, %s", name, $realtime / 1000.0, moment);
    endtask

    always @(negedge EN) begin
        watching = 1'b1;
        #1;
        count_unknowns("after EN fell");
    end

    always @(posedge CLK) begin
        #1;
        if (watching)
            count_unknowns("clock cycle");
    end

    // Record each trial's code and decision at the end of its last decide cycle
    always @(posedge CLK)
        if (EN === 1'b1 && dut.state === TRIAL_STATE
                && dut.count === dut.SETTLE_CYCLES + dut.DECIDE_CYCLES - 1) begin
            trial_codes.push_back(CODE);
            trial_clear.push_back(dut.clear);
        end

    // Cases: the corners and Q values of run F, and tt at Q 30 between them
    task automatic load_case(input int index, output string name);
        string corner, run;
        real q, trip, start_ns, run_amplitude, run_wake_ns;
        int run_code, expected;
        case_figures(index, corner, q, trip, start_ns, run_code, run_amplitude, run_wake_ns);
        envelope.load_case(corner, q, trip, start_ns);
        name = $sformatf("%s Q %0.0f", corner, q);
        if (run_code < 0)
            run = "no run F figures";
        else
            run = $sformatf("run F code %0d, %0.3f V, wake-up %0.1f us", run_code, run_amplitude, run_wake_ns / 1000.0);
        expected = envelope.lowest_clear_code();
        $display("case %s: %s; lowest clear code %0d at %0.3f V against %0.3f V, loop gain %0.2f, relaxation time %0.1f us",
                 name, run, expected, envelope.steady_amplitude(expected), envelope.trip,
                 envelope.loop_gain(expected), envelope.relaxation_time_ns(expected) / 1000.0);
    endtask

    // Raise EN at a delay after a rising clock edge
    task automatic enable(input real delay = MID_CYCLE_NS);
        @(posedge CLK);
        if (delay > 0.0)
            #(delay);
        raise_enable();
    endtask

    task automatic raise_enable();
        EN = 1'b1;
        enable_time = $realtime;
        trial_codes.delete();
        trial_clear.delete();
    endtask

    // Drop EN and hold it low
    task automatic disable_for(input string name, input real duration);
        int bad, samples;
        EN = 1'b0;
        #1;
        check(powered_down(), {name, ", powered down at once"}, outputs());
        bad = 0;
        samples = 0;
        while (samples * POLL_NS < duration) begin
            #(POLL_NS);
            samples++;
            if (!powered_down())
                bad++;
        end
        check(bad == 0, {name, ", stays powered down"},
              $sformatf("%0d of %0d samples not in power-down over %0.1f us", bad, samples, duration / 1000.0));
    endtask

    // Wait for READY, then judge the search
    task automatic finish_search(input string name, input real allowance);
        real ready_ns, steady;
        int expected, code, misses, bad;
        string trials, detail;

        while (READY !== 1'b1 && NOOSC !== 1'b1 && $realtime < enable_time + SEARCH_TIMEOUT_NS + allowance)
            #(POLL_NS);
        ready_ns = $realtime - enable_time;
        expected = envelope.lowest_clear_code();
        code = CODE;
        steady = envelope.steady_amplitude(CODE);

        if (READY === 1'b1)
            detail = $sformatf("%0.1f us after EN, limit %0.1f us", ready_ns / 1000.0, (WAKE_LIMIT_NS + allowance) / 1000.0);
        else
            detail = $sformatf("no READY %0.1f us after EN, %s", ready_ns / 1000.0, outputs());
        check(READY === 1'b1 && ready_ns <= WAKE_LIMIT_NS + allowance, {name, ", READY"}, detail);
        check(READY === 1'b1 && NOOSC === 1'b0 && code >= expected - 1 && code <= expected + 1, {name, ", code"},
              $sformatf("code %0d, lowest clear code %0d, NOOSC %b", code, expected, NOOSC));
        check(steady > 0.0 && envelope.amplitude <= (1.0 + SETTLED_RATIO) * steady
                  && envelope.amplitude >= (1.0 - SETTLED_RATIO) * steady, {name, ", settled at READY"},
              $sformatf("%0.3f V against %0.3f V steady", envelope.amplitude, steady));

        // Judge every decision away from the boundary against the steady verdict
        misses = 0;
        trials = "";
        foreach (trial_codes[i]) begin
            if ((envelope.steady_amplitude(trial_codes[i]) > envelope.trip) != trial_clear[i]
                    && trial_codes[i] != expected && trial_codes[i] != expected - 1)
                misses++;
            trials = {trials, $sformatf(" %0d%s", trial_codes[i], trial_clear[i] ? "+" : "-")};
        end
        check(trial_codes.size() == TRIALS && misses == 0, {name, ", decisions"},
              $sformatf("%0d trials, %0d against the steady verdict:%s", trial_codes.size(), misses, trials));

        bad = 0;
        repeat (int'(HOLD_NS / POLL_NS)) begin
            #(POLL_NS);
            if (READY !== 1'b1 || NOOSC !== 1'b0 || CODE !== code[5:0])
                bad++;
        end
        check(bad == 0, {name, ", holds"},
              $sformatf("%0d bad samples over %0.0f us, amplitude %0.3f V", bad, HOLD_NS / 1000.0, envelope.amplitude));
    endtask

    // Wait for the nth trial's DRST pulse to rise
    task automatic wait_trial(input int trial);
        wait (DRST === 1'b0);
        repeat (trial)
            @(posedge DRST);
    endtask

    // Stop the clock at a level for a while, and check that the outputs hold
    task automatic stop_clock(input string name, input logic level, input real duration);
        logic [5:0] code;
        logic drst, ready, noosc;
        if (level)
            @(posedge CLK);
        else
            @(negedge CLK);
        clock_running = 1'b0;
        code = CODE;
        drst = DRST;
        ready = READY;
        noosc = NOOSC;
        #(duration);
        check(CODE === code && DRST === drst && READY === ready && NOOSC === noosc,
              {name, ", outputs hold"}, outputs());
        // Restart off the clock's half-cycle grid, so that the restart does not race a toggle
        #(0.1 * CYCLE_NS);
        clock_running = 1'b1;
    endtask

    initial begin
        string name;
        int bad, seen_full_scale;
        real noosc_ns;

        // Start from the unknown state, then power down
        $display("reset test: EN unknown for 3 cycles");
        EN = 1'bx;
        #(3.3 * CYCLE_NS);
        check($isunknown({CODE, DRST, READY, NOOSC}), "reset from unknown, outputs unknown before EN falls", outputs());
        disable_for("reset from unknown", POWER_DOWN_NS);

        // Searches at each corner and Q, each ended by EN falling after READY
        for (int index = 0; index < CASES; index++) begin
            load_case(index, name);
            enable();
            finish_search(name, 0.0);
            disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);
        end

        // EN falling during START and during trials, then a new search
        for (int index = 0; index < 4; index++) begin
            load_case(index, name);

            enable();
            #(8.0 * CYCLE_NS);
            check(CODE === 6'd63 && READY === 1'b0, {name, ", in START"}, outputs());
            disable_for({name, ", EN low during START"}, POWER_DOWN_NS);
            enable();
            finish_search({name, " after EN low during START"}, 0.0);
            disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);

            enable();
            wait_trial(3);
            #(1.5 * CYCLE_NS);
            disable_for({name, ", EN low in the detector's recovery"}, POWER_DOWN_NS);
            enable();
            finish_search({name, " after EN low in the recovery"}, 0.0);
            disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);

            enable();
            wait_trial(4);
            #(4.3 * CYCLE_NS);
            disable_for({name, ", EN low in a decision"}, POWER_DOWN_NS);
            enable();
            finish_search({name, " after EN low in a decision"}, 0.0);
            disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);
        end

        // EN on and near a clock edge
        load_case(1, name);
        enable(0.0);
        finish_search({name, ", EN rising on a clock edge"}, 0.0);
        @(posedge CLK);
        disable_for({name, ", EN falling on a clock edge"}, POWER_DOWN_NS);
        enable(CYCLE_NS - 0.001);
        finish_search({name, ", EN rising 1 ps before a clock edge"}, 0.0);
        disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);
        enable(0.001);
        finish_search({name, ", EN rising 1 ps after a clock edge"}, 0.0);

        // EN low for 300 ns between two clock edges
        @(posedge CLK);
        #(0.2 * CYCLE_NS);
        EN = 1'b0;
        #1;
        check(powered_down(), {name, ", EN low for 300 ns, powered down at once"}, outputs());
        #(0.3 * CYCLE_NS - 1);
        raise_enable();
        finish_search({name, " after EN low for 300 ns"}, 0.0);
        disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);

        // CLK stopping low and high during the search, and after READY
        for (int index = 1; index < 4; index += 2) begin
            load_case(index, name);
            enable();
            wait_trial(2);
            #(2.3 * CYCLE_NS);
            stop_clock({name, ", CLK stopped low in a trial"}, 1'b0, STOP_NS);
            finish_search({name, " after CLK stopped low"}, STOP_NS + CYCLE_NS);
            disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);

            enable();
            wait_trial(4);
            #(3.3 * CYCLE_NS);
            stop_clock({name, ", CLK stopped high in a decision"}, 1'b1, STOP_NS);
            finish_search({name, " after CLK stopped high"}, STOP_NS + CYCLE_NS);
            stop_clock({name, ", CLK stopped after READY"}, 1'b0, STOP_NS);

            // Power down and wake with the clock stopped
            @(negedge CLK);
            clock_running = 1'b0;
            disable_for({name, ", EN low with CLK stopped"}, POWER_DOWN_NS);
            raise_enable();
            #(STOP_NS);
            check(CODE === 6'd0 && DRST === 1'b1 && READY === 1'b0 && NOOSC === 1'b0,
                  {name, ", EN high with CLK stopped, waits for CLK"}, outputs());
            #(0.1 * CYCLE_NS);
            clock_running = 1'b1;
            finish_search({name, " after CLK restarted"}, STOP_NS + CYCLE_NS);
            disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);
        end

        // No sensor: the tank never grows
        envelope.load_open();
        name = "no sensor";
        $display("case %s: the amplitude never grows", name);
        enable();
        bad = 0;
        seen_full_scale = 0;
        while (NOOSC !== 1'b1 && $realtime < enable_time + SEARCH_TIMEOUT_NS) begin
            #(POLL_NS);
            if (CODE === 6'd63)
                seen_full_scale = 1;
            else if (seen_full_scale)
                bad++;
        end
        noosc_ns = $realtime - enable_time;
        check(NOOSC === 1'b1, {name, ", NOOSC"}, $sformatf("NOOSC %b at %0.1f us after EN", NOOSC, noosc_ns / 1000.0));
        check(seen_full_scale && bad == 0 && CODE === 6'd63, {name, ", CODE stays 63"},
              $sformatf("%0d samples off full scale after START began, %s", bad, outputs()));
        check(READY === 1'b1, {name, ", READY with NOOSC"}, outputs());
        bad = 0;
        repeat (int'(HOLD_NS / POLL_NS)) begin
            #(POLL_NS);
            if (READY !== 1'b1 || NOOSC !== 1'b1 || CODE !== 6'd63)
                bad++;
        end
        check(bad == 0, {name, ", holds"}, $sformatf("%0d bad samples over %0.0f us", bad, HOLD_NS / 1000.0));
        disable_for({name, ", EN low after NOOSC"}, POWER_DOWN_NS);

        load_case(1, name);
        enable();
        finish_search({name, " after no sensor"}, 0.0);
        disable_for({name, ", EN low after READY"}, POWER_DOWN_NS);

        $display("summary checks %0d", checks);
        $display("summary failures %0d", failures);
        $display("summary unknown_outputs %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #(20.0e6);
        $display("watchdog: the bench ran past 20 ms of simulated time");
        $fatal(1);
    end

endmodule
