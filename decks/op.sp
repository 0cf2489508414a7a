* amquell operating point of @{cell} at every input vector
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option @{options}

vdd vdd 0 @{vdd}
vss vss 0 0
@{sources}
x1 @{ports} @{cell}

.control
@{vectors}
.endc
.end
