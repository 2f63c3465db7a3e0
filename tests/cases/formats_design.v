// Small combinational block that lojit formats maps onto each merged library.
module formats_design (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire select,
    output wire chosen,
    output wire mixed,
    output wire parity
);

    assign chosen = select ? a : b;
    assign mixed  = (a & b) | (c & ~select);
    assign parity = a ^ b ^ c;

endmodule
