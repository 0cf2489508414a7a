// 4-bit signed multiplier: Yosys writes its ports as "input signed" and "output signed"
module multiplier4_signed (
    input  signed [3:0] a,
    input  signed [3:0] b,
    output signed [7:0] product
);
    assign product = a * b;
endmodule
