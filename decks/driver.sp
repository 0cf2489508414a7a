* amquell pre-driver edges of @{cell}: a ramp into a chain of two, each inverter driving fanout @{fanout}
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option @{options}
.option noinit

vdd vdd 0 @{vdd}
vss vss 0 0
vin in 0 pwl(0 0 1p 0)

* shaping stage and pre-driver; the recorded edge is the pre-driver's output
@{chain}

* loads
@{loads}

.control
save in shaped edge
@{runs}
.endc
.end
