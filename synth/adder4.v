// Four-bit adder with carry in and a three-state output
module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        oe,
    output [3:0] sum,
    output       cout
);
    wire [4:0] total = a + b + cin;

    // release the outputs while oe is low
    assign {cout, sum} = oe ? total : 5'bz;
endmodule
