* deck with a device of a model that no file defines
v1 a 0 1
r1 a b 1k
m1 b a 0 0 nosuchmodel
.tran 1p 10p
.end
