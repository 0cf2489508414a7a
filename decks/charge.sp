* amquell delivered charge of pulse @{pulse_name} (@{form}) over its window
.param q=@{charge} td=@{delay} @{shape}

vsense 0 strike 0
@{source}

.control
* every vector ends in a spare 0, because ngspice cannot index a vector of one element
compose values values @{values} 0
compose windows values @{windows} 0
let count = length(values) - 1
let step = @{step}
let k = 0
while k < count
  let value = values[k]
  let tend = windows[k]
  alterparam @{axis} = $&value
  reset
  tran $&step $&tend 0 $&step
  meas tran delivered integ i(vsense) from=0 to=$&tend
  echo "amquell-charge value=$&value delivered=$&delivered tend=$&tend"
  destroy all
  let k = k + 1
end
echo "amquell-done"
.endc
.end
