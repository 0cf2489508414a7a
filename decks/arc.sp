* amquell timing of @{cell}, @{input} to @{output} @{when}
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option @{options}
.option noinit

vdd vdd 0 @{vdd}
vss vss 0 0
@{sides}
vin @{input} 0 pwl(0 0 1p 0)
cload @{output} 0 1f
x1 @{ports} @{cell}

.control
save @{input} @{output}
@{runs}
.endc
.end
