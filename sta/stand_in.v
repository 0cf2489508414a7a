// the inverter that ABC was given, put back as the cell it stands for with its inputs tied
module @{stand_in} (A, Y);
  input A;
  output Y;
  @{cell} _TECHMAP_REPLACE_ (.@{first}(A), .@{second}(A), .@{output}(Y));
endmodule
