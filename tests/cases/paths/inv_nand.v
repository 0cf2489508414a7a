module inv_nand (a, b, y);
  input a;
  input b;
  output y;
  wire a;
  wire b;
  wire y;
  wire n1;
  INVx1_ASAP7_75t_R u1 (
    .A(a),
    .Y(n1)
  );
  NAND2xp33_ASAP7_75t_R u2 (
    .A(n1),
    .B(b),
    .Y(y)
  );
endmodule
