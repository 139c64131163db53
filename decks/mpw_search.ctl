* search mpw {{pin}} {{pulse}} {{variant}} slew={{slew}}
{{statics}}
let slew = {{slew}}
let ramp = slew / 0.6
let lower = ramp
let excess = 5e-10
let hi = lower + excess
let lo = lower
let t0 = {{t0}}
let window = 20 * {{delay_guess}}
let delay = 0
let widened = 0
let doublings = 0
let steps = 0
let count = 0
let edge = 0
let result = 0
let state = 0
while state lt 3
  let cur = state
  let width = hi
  if cur eq 1
    let width = lower
  end
  if cur eq 2
    let width = (lo + hi) / 2
  end
  let flat = width - ramp
  if flat lt 1e-14
    let flat = 1e-14
  end
  let ta = t0 + ramp
  let tb = ta + flat
  let tc = tb + ramp
  let tstop = tc + window
  alter @{{source}}[pwl] = [ {{prefix}} $&t0 {{idle}} $&ta {{active}} $&tb {{active}} $&tc {{idle}} ]
  tran {{tstep}} $&tstop 0 {{tmax}}
  let count = count + 1
  let vq = v({{judged}})
  let n = length(time)
  let k = n - 2
  let tend = time[n-1]
  let qend = vq[n-1]
  let inband = abs(vq - {{expect_volts}}) le {{band}}
  let after = time ge t0
  let exits = mean((inband[0,k] gt inband[1,k+1]) * after[0,k]) * (n - 1)
  meas tran qstart find v({{judged}}) at=$&t0
  let pass = inband[n-1] * (exits lt 0.5)
  set verdict = fail
  if pass gt 0.5
    set verdict = pass
  end
  echo "slate step mpw {{pin}} {{pulse}} {{variant}} slew=$&slew width=$&width verdict=$verdict tend=$&tend tstop=$&tstop expect={{expect_volts}} qstart=$&qstart qend=$&qend exits=$&exits"
  if cur eq 0
    if pass gt 0.5
      let tedge = {{edge_time}}
      meas tran tq when v({{judged}})={{half}} {{direction}}=1 from=$&t0
      let delay = abs(tq - tedge)
      if delay lt 5e-11
        let delay = 5e-11
      end
      let state = 1
      if 20 * delay gt window
        let window = 20 * delay
        if widened lt 0.5
          let state = 0
        end
        let widened = 1
      end
    else
      let doublings = doublings + 1
      let excess = excess * 2
      let hi = lower + excess
      if doublings gt {{doublings}}
        let state = 4
      end
    end
  end
  if cur eq 1
    if pass gt 0.5
      let edge = 1
      let result = lower
      let state = 3
    else
      let state = 2
    end
  end
  if cur eq 2
    let steps = steps + 1
    if pass gt 0.5
      let hi = width
    else
      let lo = width
    end
    if steps ge {{steps}}
      let result = hi
      let state = 3
    end
  end
end
if state eq 3
  echo "slate mpw {{pin}} {{pulse}} {{variant}} slew=$&slew width=$&result steps=$&steps edge_limited=$&edge transients=$&count delay=$&delay"
end
if state eq 4
  echo "slate fail mpw {{pin}} {{pulse}} {{variant}} slew=$&slew reason=upper_bracket_fails transients=$&count"
end
