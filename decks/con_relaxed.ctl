* relaxed {{label}} slew1={{slew1}} slew2={{slew2}}
{{statics}}
let slew1 = {{slew1}}
let slew2 = {{slew2}}
let ramp1 = slew1 / 0.6
let ramp2 = slew2 / 0.6
let tready = {{tready}}
let tc = tready + ramp1 / 2
let tr = tc + ramp1 / 2 + ramp2 / 2 + {{margin}}
let ca = tc - ramp1 / 2
let cb = tc + ramp1 / 2
let ra = tr - ramp2 / 2
let rb = tr + ramp2 / 2
let tedge = {{last_edge}}
let window = {{settle}} * {{delay_guess}}
let tries = 0
let settled = 0
while settled lt 0.5
  let tstop = tedge + window + tries * {{retry_shift}}
  let tlast = tstop - {{last_step}}
  alter @{{csource}}[pwl] = [ {{cprefix}} $&ca {{cold}} $&cb {{cnew}} $&tlast {{cnew}} ]
  alter @{{rsource}}[pwl] = [ {{rrelaxed}} ]
  tran {{tstep}} $&tstop 0 {{tmax}}
  let total = total + 1
  let n = length(time)
  let tend = time[n-1]
  let settled = 1
  if tend lt tstop - step_short
    if tries lt {{retries}}
      echo "slate retry relaxed {{label}} slew1=$&slew1 slew2=$&slew2 tend=$&tend tstop=$&tstop"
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
let inband = abs(vq - {{new_volts}}) le {{band}}
let exits = mean((inband[0,k] gt inband[1,k+1]) * after[0,k]) * (n - 1)
meas tran qstart find v({{judged}}) at=$&tready
let pass = inband[n-1] * (exits lt 0.5)
set verdict = fail
if pass gt 0.5
  set verdict = pass
end
echo "slate step relaxed {{label}} slew1=$&slew1 slew2=$&slew2 verdict=$verdict tend=$&tend tstop=$&tstop points=$&n before={{before_volts}} qstart=$&qstart qend=$&qend"
if pass lt 0.5
  echo "slate fail relaxed {{label}} slew1=$&slew1 slew2=$&slew2 reason=output_does_not_switch"
  quit
end
meas tran tq when v({{judged}})={{half}} {{direction}}=1 from=$&tready
let relaxed_{{tag}} = tq - {{reference}}
echo "slate relaxed {{label}} slew1=$&slew1 slew2=$&slew2 delay=$&relaxed_{{tag}} window=$&window"
destroy
