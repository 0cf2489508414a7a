* resistive divider for reading values back
.param top=3k
v1 a 0 1
r1 a b {top}
r2 b 0 1k
.end
