// 4-bit unsigned multiplier: the carries of its partial-product adders reconverge, so a mapped path can pass a
// cell whose side input the same path drives
module multiplier4 (
    input  [3:0] a,
    input  [3:0] b,
    output [7:0] product
);
    assign product = a * b;
endmodule
