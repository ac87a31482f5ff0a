// Four inverting three-state drivers
module driver4 (
    input  [3:0] a,
    input        oe,
    output [3:0] y
);
    // drive the inverse of each input while oe is high, else release
    assign y = oe ? ~a : 4'bz;
endmodule
