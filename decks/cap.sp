* amquell input capacitance of @{cell} pin @{input} @{when}
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option @{options}
.option noinit

vdd vdd 0 @{vdd}
vss vss 0 0
@{sides}
vin @{input} 0 pwl(0 0 1p 0)
@{loads}
x1 @{ports} @{cell}

.control
save @{input} vin#branch
@{runs}
.endc
.end
