// Successive-approximation control for the miniwakeadc arrays and comparator.
// Without a timescale Icarus still runs under d_cosim, but the outputs never change.
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       sample,
    output logic       ckc,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       eoc
);

    localparam logic [3:0] SAMPLE_START = 4'd15;
    localparam logic [3:0] SAMPLE_END   = 4'd5;
    localparam logic [3:0] IDLE_PHASE   = 4'd14;
    localparam logic [9:0] MID_CODE     = 10'd512;

    // POWER-DOWN SYNCHRONISER
    // PD sets both flops without a clock, because CLK may already have stopped.
    // Only the release is synchronous.
    logic       sleep_request;
    logic [1:0] sleep_sync;
    logic       asleep;

    assign sleep_request = pd | ~rst_n;
    assign asleep        = sleep_sync[1];

    always_ff @(posedge clk or posedge sleep_request) begin
        if (sleep_request)
            sleep_sync <= 2'b11;
        else
            sleep_sync <= {sleep_sync[0], 1'b0};
    end

    // FRAME STATE
    logic [3:0] phase;      // number of the current clock phase
    logic [3:0] next_phase;
    logic [9:0] code;       // trial code
    logic       sampled;    // this frame has sampled since wake-up
    logic       enable;     // comparator clock enable

    assign next_phase = phase + 4'd1;

    // An asleep frame waits in phase 14, so the third edge after release starts sampling.
    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            phase   <= IDLE_PHASE;
            code    <= MID_CODE;
            sampled <= 1'b0;
            sample  <= 1'b0;
            enable  <= 1'b0;
            eoc     <= 1'b0;
        end else begin
            phase <= next_phase;
            eoc   <= 1'b0;

            if (next_phase == SAMPLE_START) begin
                code    <= MID_CODE;
                sampled <= 1'b1;
                sample  <= 1'b1;
                enable  <= 1'b0;
                eoc     <= sampled;
            end else if (next_phase == SAMPLE_END) begin
                sample <= 1'b0;
                enable <= 1'b1;
            end

            if (next_phase > SAMPLE_END && next_phase != SAMPLE_START)
                code <= decide(code, next_phase, cmp);
        end
    end

    // RESULT
    // The frame state stays cleared for two edges after RST_N rises, so dout has
    // no enable active when its own reset is released.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= '0;
        else if (!asleep && next_phase == SAMPLE_START && sampled)
            dout <= decide(code, next_phase, cmp);
    end

    // ARRAY DRIVES
    // Each array driver inverts, and the N array carries the trial code.
    assign dn = ~code;
    assign dp = code;

    // COMPARATOR CLOCK
    // The enable changes only after a rising edge, while ~clk is low, so the gate
    // cannot glitch.
    assign ckc = ~clk & enable;

    // BIT DECISION
    // Edge 6 + k resolves bit 9 - k from cmp and sets trial bit 8 - k.
    function automatic logic [9:0] decide(input logic [9:0] trial, input logic [3:0] edge_phase, input logic keep);
        logic [3:0] bit_index;
        logic [9:0] result;
        bit_index = 4'd15 - edge_phase;
        result    = trial;
        result[bit_index] = keep;
        if (bit_index != 4'd0)
            result[bit_index - 4'd1] = 1'b1;
        return result;
    endfunction

endmodule
