* state {{state}}
{{statics}}
let steps = 0
let result = 0
let kind = 0
let doublings = 0
let grown = 0
let slow = 0
let rdelay = 0
let st = 10
let lo = lower
let hi = upper
let known = 0
let xa = 0
let ma = 0
let xb = 0
let mb = 0
let reach = 2 * span
let side = 0
let shortest = 2 * {{aim_gap}}
if phase gt 0.5
  let st = 0
  let lo = 0 - far
  let hi = far
else
  if {{aim}} gt 0.5
    if {{slope}} gt 0
      let st = 15
    end
  end
end
while st ne 9
  let cur = st
  let offset = hi
  if cur eq 1
    let offset = lo
  end
  if cur eq 10
    let offset = lower
  end
  if cur eq 11
    let offset = upper
  end
  if cur eq 13
    let offset = hi - reach
  end
  if cur eq 14
    let offset = lo + reach
  end
  if cur eq 15
    let offset = seed
  end
* An aimed step goes a little past the zero of the margin, estimated from the
* last two margins off the rails or from one and the neighbour's slope, so that
* it lands on the side of the answer that the search still lacks, at most
* twice the reach away. A margin on a rail gives no estimate, and the step is
* the reach. Steps that rest on the neighbour's slope at least double after
* each step that stays on the same side, because that slope may be wrong by far.
  if cur eq 16
    let aimed = 0
    let bottom = shortest
    if known gt 1.5
      if abs(mb - ma) gt 0
        let rs = xb - mb * (xb - xa) / (mb - ma)
        let aimed = 1
        let bottom = 2 * {{aim_gap}}
      end
    end
    if aimed lt 0.5
      if known gt 0.5
        let rs = xb - mb / {{slope}}
        let aimed = 1
      end
    end
    let stride = reach
    if aimed gt 0.5
      let stride = hi - rs + {{aim_gap}}
      if side gt 0
        let stride = rs + {{aim_gap}} - lo
      end
      if stride lt bottom
        let stride = bottom
      end
      if stride gt 2 * reach
        let stride = 2 * reach
      end
    end
    let offset = hi - stride
    if side gt 0
      let offset = lo + stride
    end
  end
  let interp = 0
  if cur eq 2 or cur eq 12
    let width = hi - lo
    let offset = (lo + hi) / 2
* Under a push-out rule the next offset is where the line through the last
* two margins off the rails crosses zero, kept a guard inside each end so that
* a good estimate closes the bracket with its next transient. A margin near a
* rail says only which side the answer lies on, so until two lie off the rails
* the search bisects, and after two interpolated steps in a row that did not
* halve the bracket it bisects once.
    let interp = {{interpolate}} * (known gt 1.5) * (slow lt 1.5) * (abs(mb - ma) gt 0)
    if interp gt 0.5
      let xs = xb - mb * (xb - xa) / (mb - ma)
      if xs gt hi - {{guard}}
        let xs = hi - {{guard}}
      end
      if xs lt lo + {{guard}}
        let xs = lo + {{guard}}
      end
      let offset = xs
    end
  end
  if total ge cap
    echo "slate fail con {{label}} {{state}} slew1=$&slew1 slew2=$&slew2 reason=transient_cap total=$&total cap=$&cap"
    quit
  end
  let lead = ramp2 / 2
  let back = ramp1 / 2 - ({{sign}}) * offset
  if back gt lead
    let lead = back
  end
  let tr = tready + lead
  let tc = tr + ({{sign}}) * offset
  let ca = tc - ramp1 / 2
  let cb = tc + ramp1 / 2
  let ra = tr - ramp2 / 2
  let rb = tr + ramp2 / 2
  let tedge = cb
  if rb gt tedge
    let tedge = rb
  end
* The window runs from the later of the two 50% crossings, where the output
* starts to answer, and ends at least one relaxed delay after both ramps have
* reached the rail.
  let tmid = tc
  if tr gt tmid
    let tmid = tr
  end
* The breakpoint before tstop keeps ngspice 45 from a last step of a few ulps,
* but the same abort still comes at that breakpoint about once in 3000
* transients, so an aborted transient runs again with tstop moved and its
* trace is never judged.
* A pass whose output still moves in the last half of its window is run again
* with the window stretched, and only that run is judged. A fail needs no
* rerun, because a push-out fail is decided by the delay and a keep-rule fail
* by a band exit, both inside the short window.
  let stretch = 1
  let decided = 0
  while decided lt 0.5
    let tries = 0
    let settled = 0
    while settled lt 0.5
      let tstop = tmid + stretch * window
      if tstop lt tedge + delay
        let tstop = tedge + delay
      end
      let tstop = tstop + tries * {{retry_shift}}
      let tlast = tstop - {{last_step}}
      alter @{{csource}}[pwl] = [ {{cprefix}} $&ca {{cold}} $&cb {{cnew}} $&tlast {{cnew}} ]
      alter @{{rsource}}[pwl] = [ {{rprefix}} $&ra {{ridle}} $&rb {{ractive}} $&tlast {{ractive}} ]
      tran {{tstep}} $&tstop 0 {{tmax}}
      let total = total + 1
      let n = length(time)
      let tend = time[n-1]
      let settled = 1
      if tend lt tstop - step_short
        if tries lt {{retries}}
          echo "slate retry con {{label}} {{state}} slew1=$&slew1 slew2=$&slew2 offset=$&offset tend=$&tend tstop=$&tstop"
          destroy
          let tries = tries + 1
          let settled = 0
        end
      end
    end
    let vq = v({{judged}})
    let n = length(time)
    let k = n - 2
    let tend = time[n-1]
    let qend = vq[n-1]
    let after = time ge tready
    meas tran qstart find v({{judged}}) at=$&tready
{{judge}}
    let tail = time ge (tstop - stretch * window / 2)
    let late = vecmax(abs(vq - {{target_volts}}) * tail)
    let decided = 1
    if pass gt 0.5
      if stretch eq 1
        if late gt {{quiet}}
          echo "slate retry con {{label}} {{state}} slew1=$&slew1 slew2=$&slew2 offset=$&offset tend=$&tend tstop=$&tstop late=$&late reason=unsettled"
          destroy
          let stretch = {{stretch}}
          let decided = 0
        end
      end
    end
  end
  let count_{{tag}} = count_{{tag}} + 1
  set verdict = fail
  if pass gt 0.5
    set verdict = pass
  end
  echo "slate step con {{label}} {{state}} slew1=$&slew1 slew2=$&slew2 offset=$&offset verdict=$verdict stage=$&cur margin=$&margin tend=$&tend tstop=$&tstop points=$&n late=$&late before={{before_volts}} qstart=$&qstart qend=$&qend{{fields}}"
  if abs(margin) le {{usable}}
    let xa = xb
    let ma = mb
    let xb = offset
    let mb = margin
    let known = known + 1
  end
  if cur eq 0
    if pass gt 0.5
      let st = 1
    else
      let doublings = doublings + 1
      let hi = hi * 2
      if doublings gt {{doublings}}
        let kind = 5
        let st = 9
      end
    end
  end
  if cur eq 1
    if pass gt 0.5
      let kind = 6
      let st = 9
    else
      let st = 2
    end
  end
  if cur eq 2 or cur eq 12
    let steps = steps + 1
    if pass gt 0.5
      let hi = offset
    else
      let lo = offset
    end
    if interp gt 0.5
      if hi - lo gt width / 2
        let slow = slow + 1
      else
        let slow = 0
      end
    else
      let slow = 0
    end
    if hi - lo le {{resolution}} or steps ge {{steps}}
      let result = hi
      let kind = 4
      if cur eq 12
        let kind = 1
      end
      let st = 9
    end
  end
  if cur eq 10
    if pass gt 0.5
      let result = lower
      let kind = 2
      let st = 9
      if {{expand}} gt 0.5
        let hi = lower
        let kind = 0
        let st = 13
      end
    else
      let lo = lower
      let st = 11
    end
  end
  if cur eq 11
    if pass gt 0.5
      let hi = upper
      let st = 12
      if {{bisect}} lt 0.5
        let result = upper
        let kind = 1
        let st = 9
      end
    else
      let kind = 3
      let st = 9
      if {{expand}} gt 0.5
        let lo = upper
        let kind = 0
        let st = 14
      end
    end
  end
* The first transient of an aimed search sits at the seed, and the next ones
* are aimed at the other side until the answer is bracketed. A step that stays
* on the same side with its margin on a rail doubles the reach, and after the
* last growth the point falls back to the wide search, as it does after the
* most steps.
  if cur eq 16
    let steps = steps + 1
    let railed = abs(margin) gt {{usable}}
    if side gt 0
      if pass gt 0.5
        let hi = offset
        let st = 12
      else
        let lo = offset
        let grown = grown + railed
        let reach = reach * (1 + railed)
        let shortest = 2 * stride
        if grown ge {{growths}} or steps ge {{steps}}
          let kind = 3
          let st = 9
        end
      end
    else
      if pass gt 0.5
        let hi = offset
        let grown = grown + railed
        let reach = reach * (1 + railed)
        let shortest = 2 * stride
        if grown ge {{growths}} or steps ge {{steps}}
          let result = hi
          let kind = 2
          let st = 9
        end
      else
        let lo = offset
        let st = 12
      end
    end
    if st eq 12
      if hi - lo le {{resolution}}
        let result = hi
        let kind = 1
        let st = 9
      end
    end
  end
  if cur eq 15
    if pass gt 0.5
      let hi = offset
      let side = -1
    else
      let lo = offset
      let side = 1
    end
    let st = 16
  end
* A seeded bracket that missed grows on the side where the value lies, its
* width doubling each time, before the point falls back to the wide search.
  if cur eq 13
    if pass gt 0.5
      let hi = offset
      let grown = grown + 1
      let reach = reach * 2
      if grown ge {{growths}}
        let result = hi
        let kind = 2
        let st = 9
      end
    else
      let lo = offset
      let grown = grown + 1
      let st = 12
    end
  end
  if cur eq 14
    if pass gt 0.5
      let hi = offset
      let grown = grown + 1
      let st = 12
    else
      let lo = offset
      let grown = grown + 1
      let reach = reach * 2
      if grown ge {{growths}}
        let kind = 3
        let st = 9
      end
    end
  end
* The transient's plot goes once its lines are printed, so that the session's
* memory stays flat. What the search keeps lives in the const plot.
  destroy
end
* The slope of the margin over the offset, from this search's last two margins
* off the rails, aims the next point along the same line of the table.
if known gt 1.5
  if abs(xb - xa) gt 0
    let ks = (mb - ma) / (xb - xa)
    if ks gt 0
      let {{slope_out}} = ks
    end
  end
end
let result_{{tag}} = result
let kind_{{tag}} = kind
let steps_{{tag}} = steps
let grown_{{tag}} = grown
let delay_{{tag}} = rdelay
