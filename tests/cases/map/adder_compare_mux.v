// Test input written for Pinor's mapping check: an adder, a comparator and a multiplexer
module adder_compare_mux (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        pick_larger,
    output [3:0] result,
    output       carry_out,
    output       a_greater,
    output       equal
);

    // Add with carry
    wire [3:0] sum;
    assign {carry_out, sum} = a + b + carry_in;

    // Compare magnitudes
    assign a_greater = a > b;
    assign equal = a == b;

    // Pick the sum or the larger operand
    wire [3:0] larger = a_greater ? a : b;
    assign result = pick_larger ? larger : sum;

endmodule
