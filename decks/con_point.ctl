* point con {{label}} slew1={{slew1}} slew2={{slew2}}
let slew1 = {{slew1}}
let slew2 = {{slew2}}
let ramp1 = slew1 / 0.6
let ramp2 = slew2 / 0.6
let tready = {{tready}}
let far = ramp1 / 2 + ramp2 / 2 + {{margin}}
let delay = {{relaxed}}
let window = {{settle}} * delay
let tlimit = 1.1 * delay
let phase = {{phase}}
let seed = 0
let span = 0
{{seed}}
let lower = seed - span
let upper = seed + span
let fell = 0
{{counts}}
while phase lt 2
{{states}}
  if phase gt 0.5
    let phase = 2
  else
    let phase = 2
    let wrong = {{wrong}}
    let inside = {{inside}}
    if {{fallback}} gt 0.5
      if wrong gt 0.5
        let phase = 1
        let fell = 1
        echo "slate fallback con {{label}} slew1=$&slew1 slew2=$&slew2 seed=$&seed lower=$&lower upper=$&upper reason=wrong_seed"
      else
        if inside lt 0.5
          let phase = 1
          let fell = 1
          echo "slate fallback con {{label}} slew1=$&slew1 slew2=$&slew2 seed=$&seed lower=$&lower upper=$&upper reason=seed_high"
        end
      end
    end
  end
end
{{results}}
