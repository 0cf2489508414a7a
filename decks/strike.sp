* amquell critical charge of @{cell}: @{strike} on net @{net} at @{state}, watching @{output}
.include "@{models}"
.include "@{cell_file}"
.temp @{temp}
.option @{options} noinit
.param fanout=@{fanout} q=@{charge} td=@{delay} @{shape}

vdd vdd 0 @{vdd}
vss vss 0 0
@{sources}
x1 @{ports} @{tapped}

* fanout of INVx1 on the watched output
@{loads}

@{pulse}

* one charge by hand; the search sets q, fanout and @{axis} with alterparam and runs its own tran
.tran @{step} @{window}
.meas tran extreme @{extreme} v(@{watched})
.end
