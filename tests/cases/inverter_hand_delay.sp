* inverter delay from an independent deck
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option method=gear
vdd vdd 0 @{vdd}
vss vss 0 0
vr ar 0 pulse(0 @{vdd} 10p @{ramp}p @{ramp}p 1n 2n)
vf af 0 pulse(@{vdd} 0 10p @{ramp}p @{ramp}p 1n 2n)
vw aw 0 pulse(0 @{vdd} 10p @{slew}p @{slew}p 1n 2n)
xr vss vdd ar yr @{cell}
cr yr 0 @{load}f
xf vss vdd af yf @{cell}
cf yf 0 @{load}f
xw vss vdd aw yw @{cell}
cw yw 0 @{load}f
.tran 0.02p 400p
.meas tran hand_rise trig v(ar) val=@{half} rise=1 targ v(yr) val=@{half} fall=1
.meas tran hand_fall trig v(af) val=@{half} fall=1 targ v(yf) val=@{half} rise=1
.meas tran hand_short trig v(aw) val=@{half} rise=1 targ v(yw) val=@{half} fall=1
.end
