// 8-bit magnitude comparator: a design whose mapped worst paths are all longer than three stages
module comparator8 (
    input  [7:0] a,
    input  [7:0] b,
    output       greater,
    output       equal,
    output       less
);
    assign greater = a > b;
    assign equal   = a == b;
    assign less    = a < b;
endmodule
