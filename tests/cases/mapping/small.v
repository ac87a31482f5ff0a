// Small logic for the gate library: a multiplexer, an AND-OR and a three-input XOR
module small (
    input  a,
    input  b,
    input  c,
    input  s,
    output y,
    output z,
    output w
);
    assign y = s ? a : b;
    assign z = (a & b) | c;
    assign w = a ^ b ^ c;
endmodule
