// Four-bit ripple-carry adder with a parity bit, an operand select and sum flags.
module map_design (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        select,
    output [3:0] sum,
    output       carry_out,
    output       parity,      // even parity over a, b and carry_in
    output [3:0] operand_n,   // a or b, inverted
    output       eight,       // sum is exactly 4'b1000
    output       quiet,       // no carry in or out, none generated in bit 0, select low
    output       select_out   // select, repeated for the next block
);

    wire [4:0] carry;

    // RIPPLE CARRY
    assign carry[0] = carry_in;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            assign sum[bit_index] = a[bit_index] ^ b[bit_index] ^ carry[bit_index];
            assign carry[bit_index + 1] = (a[bit_index] & b[bit_index])
                                        | (a[bit_index] & carry[bit_index])
                                        | (b[bit_index] & carry[bit_index]);
        end
    endgenerate

    assign carry_out = carry[4];

    // PARITY AND SELECT
    assign parity = ^{a, b, carry_in};
    assign operand_n = ~(select ? b : a);

    // FLAGS
    assign eight = (sum == 4'b1000);
    assign quiet = ~((a[0] & b[0]) | carry_in | select | carry_out);
    assign select_out = select;

endmodule
