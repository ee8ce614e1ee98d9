// Behavioural comparator that resolves a known input code against the N array.
`timescale 1ns / 1ps

module comparator_model (
    input  logic       ckc,
    input  logic       sample,
    input  logic [9:0] dp,
    input  logic [9:0] dn,
    input  int         level,   // input as an offset-binary code
    output logic       cmp,
    output int         array_errors
);

    int         held = -1;  // code taken when sample fell
    logic [9:0] trial;

    initial begin
        cmp          = 1'b0;
        array_errors = 0;
    end

    always @(negedge sample)
        held = level;

    // The N array carries the trial code on inverting drivers, the P array its complement.
    always @(posedge ckc) begin
        trial = ~dn;
        if (dp !== trial)
            array_errors = array_errors + 1;
        cmp <= #2 (held >= int'(trial));
    end

endmodule
