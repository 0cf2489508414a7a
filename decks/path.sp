* @{title}
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option @{options}
.option noinit

vdd vdd 0 @{vdd}
vss vss 0 0
vin p0 0 pwl(@{source})

* stages
@{stages}

* readers of the stage outputs, and the end load
@{loads}

.control
tran @{step}p @{stop}p 0 @{step}p
@{measures}
.endc
.end
