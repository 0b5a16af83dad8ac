// Test input written for Pinor's mapping check: operand registers, an adder, a comparator and a multiplexer
module adder_compare_mux (
    input        clk,
    input        rst_n,
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        pick_larger,
    output [3:0] result,
    output       carry_out,
    output       a_greater,
    output       equal
);

    // Hold the operands, cleared while rst_n is low
    reg [3:0] a_held;
    reg [3:0] b_held;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_held <= 4'd0;
            b_held <= 4'd0;
        end else begin
            a_held <= a;
            b_held <= b;
        end
    end

    adder_compare_mux_logic logic_stage (
        .a(a_held),
        .b(b_held),
        .carry_in(carry_in),
        .pick_larger(pick_larger),
        .result(result),
        .carry_out(carry_out),
        .a_greater(a_greater),
        .equal(equal)
    );

endmodule

// The logic alone, mapped where a library holds no flip-flop
module adder_compare_mux_logic (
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
