* amquell critical charge of @{cell}: @{strike} on net @{net} at @{state}, watching @{output}
.include "@{models}"
.include "cell.sp"
.temp @{temp}
.option @{options} noinit
.param fanout=1 q=1e-15 td=@{delay} @{shape}

vdd vdd 0 @{vdd}
vss vss 0 0
@{sources}
x1 @{ports} @{tapped}

* fanout of INVx1 on the watched output
@{loads}

@{pulse}

.control
* every vector ends in a spare 0, because ngspice cannot index a vector of one element
compose fanouts values @{fanouts} 0
compose taus values @{taus} 0
compose ceilings values @{ceilings} 0
compose windows values @{windows} 0
let fanout_count = length(fanouts) - 1
let tau_count = length(taus) - 1
let half = @{vdd} / 2
let floor = @{floor}
let resolution = @{resolution}
let widen = @{warm_start}
let bracket_limit = @{bracket_steps}
let bisection_limit = @{bisection_steps}
let estimate_node = @{estimate_node}
let estimate_load = @{estimate_load}
compose found values @{zeros} 0

let fi = 0
while fi < fanout_count
  let ti = 0
  while ti < tau_count
    let f = fanouts[fi]
    let tau = taus[ti]
    let ceiling = ceilings[ti]
    let tend = windows[ti]
    * the step never exceeds half the fastest constant: coarser steps stalled at the pulse onset
    let tstep = tau / 50
    if tstep > @{tau_fast} / 2
      let tstep = @{tau_fast} / 2
    end
    if tstep < 0.2e-12
      let tstep = 0.2e-12
    end
    alterparam fanout = $&f
    alterparam @{axis} = $&tau

    * phase 0 ceiling, 1 bracket up, 2 bracket down, 3 bisect, 9 done
    * warm start from the neighbouring points: row, column, then both
    let here = fi * tau_count + ti
    let left = 0
    let left2 = 0
    let below = 0
    let below2 = 0
    let corner = 0
    if ti > 0
      let left = found[here - 1]
    end
    if ti > 1
      let left2 = found[here - 2]
    end
    if fi > 0
      let below = found[here - tau_count]
    end
    if fi > 1
      let below2 = found[here - 2 * tau_count]
    end
    if (ti > 0) & (fi > 0)
      let corner = found[here - tau_count - 1]
    end
    let guess = estimate_node + f * estimate_load
    if below > 0
      let guess = below + (f - fanouts[fi - 1]) * estimate_load
      if below2 > 0
        let guess = below + (below - below2) * (f - fanouts[fi - 1]) / (fanouts[fi - 1] - fanouts[fi - 2])
      end
    end
    if left > 0
      let guess = left * sqrt(tau / taus[ti - 1])
      if left2 > 0
        let guess = left * exp(ln(left / left2) * ln(tau / taus[ti - 1]) / ln(taus[ti - 1] / taus[ti - 2]))
      end
      if (below > 0) & (corner > 0)
        let guess = left * below / corner
      end
    end
    let phase = 0
    let qtry = ceiling
    let low = 0
    let high = ceiling
    let runs = 0
    let bracketing = 0
    let bisecting = 0
    while phase < 9
      alterparam q = $&qtry
      reset

      * a transient may stop once the output has crossed VDD/2
      stop when v(@{watched}) @{crossing}
      tran $&tstep $&tend
      delete all
      meas tran vext @{extreme} v(@{watched})
      let tl = time[length(time) - 1]
      let crossed = 0
      if @{flipped}
        let crossed = 1
      end

      * bookkeeping lives in the const plot, so the transient plot goes first; the crossing
      * is decided before, because echoed values keep six digits and the stop lands at VDD/2
      set last_time = "$&tl"
      set crossed_value = "$&crossed"
      destroy all
      let tlast = $last_time
      let flip = $crossed_value
      let runs = runs + 1
      echo "transient q=$&qtry flip=$&flip tlast=$&tlast tend=$&tend"
      if flip = 0
        if tlast < tend * 0.999999
          echo "amquell-aborted fanout=$&f tau=$&tau q=$&qtry tlast=$&tlast"
          quit
        end
      end

      * flipping is not monotonic in charge where the ideal source drives a node far past a rail,
      * so a ceiling that does not flip is followed by a scan up from the warm start
      if phase = 0
        if flip = 0
          let phase = 4
          let qtry = guess
          if qtry >= ceiling
            let qtry = ceiling / 2
          end
        else
          let qtry = guess * (1 + widen)
          let phase = 1
          if qtry >= ceiling
            let qtry = guess * (1 - widen)
            let phase = 2
            if qtry >= ceiling
              let qtry = ceiling * (1 - widen)
            end
          end
        end
      else
        if phase = 4
          let bracketing = bracketing + 1
          if flip = 1
            let high = qtry
            let qtry = qtry / 2
            let phase = 2
          else
            let qtry = qtry * 2
            if qtry >= ceiling
              echo "amquell-point fanout=$&f tau=$&tau result=no_flip ceiling=$&ceiling runs=$&runs bisections=0"
              let phase = 9
            end
          end
        else
          if phase = 1
            let bracketing = bracketing + 1
            if flip = 1
              let high = qtry
              if low > 0
                let phase = 3
                let qtry = sqrt(low * high)
              else
                let qtry = guess * (1 - widen)
                let phase = 2
              end
            else
              let low = qtry
              let qtry = qtry * 2
              if qtry >= high
                let phase = 3
                let qtry = sqrt(low * high)
              end
            end
          else
            if phase = 2
              let bracketing = bracketing + 1
              if flip = 1
                let high = qtry
                let qtry = qtry / 2
              else
                let low = qtry
                let phase = 3
                let qtry = sqrt(low * high)
              end
            else
              let bisecting = bisecting + 1
              if flip = 1
                let high = qtry
              else
                let low = qtry
              end
              let qtry = sqrt(low * high)
            end
          end
        end
        if phase = 2
          if qtry < floor
            echo "amquell-limit fanout=$&f tau=$&tau reason=floor q=$&qtry"
            quit
          end
        end
        if bracketing > bracket_limit
          echo "amquell-limit fanout=$&f tau=$&tau reason=bracketing q=$&qtry"
          quit
        end
        if phase = 3
          if high / low <= resolution
            echo "amquell-point fanout=$&f tau=$&tau result=flip qcrit=$&high lower=$&low runs=$&runs bisections=$&bisecting"
            let found[here] = high
            let phase = 9
          else
            if bisecting >= bisection_limit
              echo "amquell-limit fanout=$&f tau=$&tau reason=bisection q=$&qtry"
              quit
            end
          end
        end
      end
    end
    let ti = ti + 1
  end
  let fi = fi + 1
end
echo "amquell-done"
.endc
.end
