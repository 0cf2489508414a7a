* INVx1 into NAND2xp33, written without amquell's path deck: the same circuit as the generated deck
.include "@{models}"
.include "cell.sp"
.temp 25
.option method=gear
vdd vdd 0 0.7
vss vss 0 0

* a falls through its whole swing in 25 ps, a 10 to 90 % slew of 20 ps
va a 0 pwl(0 0.7 5p 0.7 30p 0)
x1 vss vdd a n1 INVx1_ASAP7_75t_R
x2 vss vdd n1 vdd y NAND2xp33_ASAP7_75t_R
cy y 0 2.88f

.tran 0.05p 400p
.meas tran hand_first trig v(a) val=0.35 fall=1 targ v(n1) val=0.35 rise=1
.meas tran hand_path trig v(a) val=0.35 fall=1 targ v(y) val=0.35 fall=1
.end
