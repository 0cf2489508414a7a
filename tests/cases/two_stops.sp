* two rc nodes for the stop conditions: b reaches 0.5 V at 6.0 ns, c reaches 0.3 V at 6.1 ns
v1 a 0 pwl(0 0 10n 1)
r1 a b 1k
c1 b 0 1p
r2 a c 1k
c2 c 0 4p
.tran 0.01n 10n
.end
