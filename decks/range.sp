* amquell range of the @{flavour} cards at @{point}
.include "@{models}"
.temp @{temp}
.option @{options}

@{devices}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
@{runs}
.endc
.end
