// lacoil start-up sequencer
`timescale 1ns/1ps

module lacoil_seq #(
    // Cycles of DRST at the start of START
    parameter int START_DRST = 4,
    // First START cycle whose end may accept a clear sample
    parameter int START_MIN = 18,
    // START cycles before NOOSC
    parameter int START_MAX = 40,
    parameter int KICK_CYCLES = 3,
    parameter int SETTLE_CYCLES = 10,
    parameter int DECIDE_CYCLES = 3,
    // Cycles from the DRST release to the first counted comparator evaluation. One cycle would
    // leave the detector 1 us less the output delay, short of its recovery time.
    parameter int RECOVER_CYCLES = 2,
    parameter int FINAL_CYCLES = 12
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       CMP,
    output logic [5:0] CODE,
    output logic       DRST,
    output logic       READY,
    output logic       NOOSC
);

    typedef enum logic [2:0] {
        OFF   = 3'd0,
        START = 3'd1,
        KICK  = 3'd2,
        TRIAL = 3'd3,
        FINAL = 3'd4,
        DONE  = 3'd5
    } state_t;

    // The comparator evaluates on a rising edge and CMP carries that verdict until the next one, so
    // the sample taken at the end of cycle c is the evaluation made at the start of cycle c. The DRST
    // pulse of a trial therefore ends RECOVER_CYCLES before the first decide cycle begins.
    localparam int TRIAL_CYCLES = SETTLE_CYCLES + DECIDE_CYCLES;
    localparam int DRST_CYCLE = SETTLE_CYCLES - RECOVER_CYCLES - 1;
    localparam logic [5:0] FULL_SCALE = 6'd63;

    logic   en_meta, en_sync;
    // Keep the encoding through synthesis, so that unused codes still return to OFF
    (* fsm_encoding = "none" *) state_t state;
    state_t state_d;
    logic [5:0] count, count_d;

    // Search: the trial bit, the bits that failed, the lowest code that cleared
    logic [5:0] step, step_d;
    logic [5:0] floor, floor_d;
    logic [5:0] best, best_d;
    logic [2:0] votes, votes_d;
    logic [2:0] total;
    logic       clear;
    logic       noosc_d;
    logic [5:0] code_d;
    logic       drst_d;

    // Synchronise enable: assert at once, release on the second edge
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // Count the trial's clear samples
    assign total = votes + {2'b00, CMP};
    assign clear = (2 * total) > DECIDE_CYCLES;

    // Next state
    always_comb begin
        state_d = state;
        count_d = count + 6'd1;
        step_d  = step;
        floor_d = floor;
        best_d  = best;
        votes_d = votes;
        noosc_d = NOOSC;

        case (state)
            OFF: begin
                state_d = START;
                count_d = '0;
            end

            START: begin
                if (CMP && count >= START_MIN - 1) begin
                    state_d = TRIAL;
                    count_d = '0;
                end else if (count >= START_MAX - 1) begin
                    state_d = DONE;
                    noosc_d = 1'b1;
                end
            end

            KICK: begin
                if (count >= KICK_CYCLES - 1) begin
                    state_d = TRIAL;
                    count_d = '0;
                end
            end

            TRIAL: begin
                if (count >= SETTLE_CYCLES)
                    votes_d = total;
                if (count >= TRIAL_CYCLES - 1) begin
                    count_d = '0;
                    votes_d = '0;
                    if (clear)
                        best_d = floor | (step - 6'd1);
                    else
                        floor_d = floor | step;
                    step_d = step >> 1;
                    if (step == 6'd1)
                        state_d = FINAL;
                    else if (clear)
                        state_d = TRIAL;
                    else
                        state_d = KICK;
                end
            end

            FINAL: begin
                if (count >= FINAL_CYCLES - 1)
                    state_d = DONE;
            end

            DONE: begin
                count_d = count;
            end

            default: begin
                state_d = OFF;
            end
        endcase

        // Return a trial with no live bit to OFF
        if ((state_d == KICK || state_d == TRIAL) && step_d == '0)
            state_d = OFF;
    end

    // Decode the registered outputs from the next state
    always_comb begin
        case (state_d)
            START:   code_d = FULL_SCALE;
            KICK:    code_d = best_d;
            TRIAL:   code_d = floor_d | (step_d - 6'd1);
            FINAL:   code_d = best_d;
            DONE:    code_d = best_d;
            default: code_d = '0;
        endcase

        drst_d = (state_d == OFF)
               || (state_d == START && count_d < START_DRST)
               || (state_d == TRIAL && count_d == DRST_CYCLE);
    end

    // Hold state and outputs in OFF while enable is low
    always_ff @(posedge CLK or negedge en_sync) begin
        if (!en_sync) begin
            state <= OFF;
            count <= '0;
            step  <= 6'b100000;
            floor <= '0;
            best  <= FULL_SCALE;
            votes <= '0;
            CODE  <= '0;
            DRST  <= 1'b1;
            READY <= 1'b0;
            NOOSC <= 1'b0;
        end else begin
            state <= state_d;
            count <= count_d;
            step  <= step_d;
            floor <= floor_d;
            best  <= best_d;
            votes <= votes_d;
            CODE  <= code_d;
            DRST  <= drst_d;
            READY <= (state_d == DONE);
            NOOSC <= noosc_d;
        end
    end

endmodule
