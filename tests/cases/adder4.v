// 4-bit ripple-carry adder, the design that ITAL maps to each library it writes

module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out
);
    wire [4:0] carry;

    assign carry[0] = carry_in;

    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : stage
            assign sum[index] = a[index] ^ b[index] ^ carry[index];
            assign carry[index + 1] = (a[index] & b[index]) | (carry[index] & (a[index] ^ b[index]));
        end
    endgenerate

    assign carry_out = carry[4];
endmodule
