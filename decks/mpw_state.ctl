* state {{variant}}
{{statics}}
let window = {{settle}} * {{delay_guess}}
let stretch = 1
let late = 0
let widened = 0
let measured = 0
let excess = 5e-10
let doublings = 0
let steps = 0
let result = 0
let edge = 0
let kind = 0
let delay = 0
let st = 10
let lo = lower
let hi = upper
if phase gt 0.5
  let st = 0
  let lo = ramp
  let hi = ramp + excess
end
while st ne 9
  let cur = st
  let width = hi
  if cur eq 1
    let width = ramp
  end
  if cur eq 10
    let width = lower
  end
  if cur eq 11
    let width = upper
  end
  if cur eq 2 or cur eq 12
    let width = (lo + hi) / 2
  end
  if total ge cap
    echo "slate fail mpw {{pin}} {{pulse}} {{variant}} slew=$&slew reason=transient_cap total=$&total cap=$&cap"
    quit
  end
  let flat = width - ramp
  if flat lt 1e-14
    let flat = 1e-14
  end
  let ta = t0 + ramp
  let tb = ta + flat
  let tc = tb + ramp
  let tstop = tc + stretch * window
* ngspice 45 aborts with "Timestep too small" when its last regular step ends a
* few ulps short of tstop, so a breakpoint just before tstop sets the last step
  let tlast = tstop - {{last_step}}
  alter @{{source}}[pwl] = [ {{prefix}} $&t0 {{idle}} $&ta {{active}} $&tb {{active}} $&tc {{idle}} $&tlast {{idle}} ]
  tran {{tstep}} $&tstop 0 {{tmax}}
  let total = total + 1
  let pass = 0
  let vq = v({{judged}})
  let n = length(time)
  let k = n - 2
  let tend = time[n-1]
  let qend = vq[n-1]
  let inband = abs(vq - {{expect_volts}}) le {{band}}
  let after = time ge t0
  let exits = mean((inband[0,k] gt inband[1,k+1]) * after[0,k]) * (n - 1)
  meas tran qstart find v({{judged}}) at=$&t0
{{judge}}
* A verdict whose output still moves in the last half of its window runs
* again with the window stretched, and only that run is judged: a pass that
* is not yet at its level, and a fail that no band exit has decided yet,
* because a latch near its limit can resolve after the short window.
  let tail = time ge (tc + stretch * window / 2)
  let late = vecmax(abs(vq - {{expect_volts}}) * tail)
  let moving = vecmax(abs(vq - qend) * tail)
  let again = 0
  if stretch eq 1
    if pass gt 0.5
      if late gt {{quiet}}
        let again = 1
      end
    else
      if moving gt {{quiet}}
        let again = {{undecided}}
      end
    end
  end
  if again gt 0.5
    echo "slate retry mpw {{pin}} {{pulse}} {{variant}} slew=$&slew width=$&width tend=$&tend tstop=$&tstop late=$&late moving=$&moving reason=unsettled"
    let stretch = {{stretch}}
  else
    let stretch = 1
    let count_{{tag}} = count_{{tag}} + 1
    set verdict = fail
    if pass gt 0.5
      set verdict = pass
    end
    echo "slate step mpw {{pin}} {{pulse}} {{variant}} slew=$&slew width=$&width verdict=$verdict stage=$&cur tend=$&tend tstop=$&tstop points=$&n expect={{expect_volts}} qstart=$&qstart qend=$&qend exits=$&exits late=$&late moving=$&moving{{fields}}"
    let rerun = 0
    if pass gt 0.5
      if cur eq 0 or cur eq 10 or cur eq 11
        let tedge = {{edge_time}}
        meas tran tq when v({{judged}})={{half}} {{direction}}=1 from=$&t0
        let delay = abs(tq - tedge)
        if delay lt 5e-11
          let delay = 5e-11
        end
        if {{settle}} * delay gt window
          let window = {{settle}} * delay
          if widened lt 0.5
            let rerun = cur eq 0
          end
          let widened = 1
        else
          if measured lt 0.5
            let window = {{settle}} * delay
          end
        end
        let measured = 1
      end
    end
    if rerun lt 0.5
      if cur eq 0
        if pass gt 0.5
          let st = 1
        else
          let doublings = doublings + 1
          let excess = excess * 2
          let hi = ramp + excess
          if doublings gt {{doublings}}
            let kind = 5
            let st = 9
          end
        end
      end
      if cur eq 1
        if pass gt 0.5
          let edge = 1
          let result = ramp
          let kind = 4
          let st = 9
        else
          let st = 2
        end
      end
      if cur eq 2 or cur eq 12
        let steps = steps + 1
        if pass gt 0.5
          let hi = width
        else
          let lo = width
        end
        if cur eq 2
          if steps ge {{steps}}
            let result = hi
            let kind = 4
            let st = 9
          end
        else
          if hi - lo le {{resolution}} or steps ge {{steps}}
            let result = hi
            let kind = 1
            let st = 9
          end
        end
      end
      if cur eq 10
        if pass gt 0.5
          let result = lower
          let edge = lower le ramp
          let kind = 2
          let st = 9
        else
          let st = 11
        end
      end
      if cur eq 11
        if pass gt 0.5
          let st = 12
          if {{bisect}} lt 0.5
            let result = upper
            let kind = 1
            let st = 9
          end
        else
          let kind = 3
          let st = 9
        end
      end
    end
  end
* The transient's plot goes once its lines are printed, so that the session's
* memory stays flat. What the search keeps lives in the const plot.
  destroy
end
let result_{{tag}} = result
let edge_{{tag}} = edge
let kind_{{tag}} = kind
let below_{{tag}} = kind eq 2
let steps_{{tag}} = steps
let delay_{{tag}} = delay
