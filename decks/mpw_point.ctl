* point mpw {{pin}} {{pulse}} slew={{slew}}
let slew = {{slew}}
let ramp = slew / 0.6
let t0 = {{t0}}
let seed = {{seed}}
let phase = 1
if seed gt 0
  let phase = 0
end
let bound = 0.05 * seed
if bound lt 2e-12
  let bound = 2e-12
end
let span = 0.25 * bound
if span lt 5e-13
  let span = 5e-13
end
let lower = seed - span
if lower lt ramp
  let lower = ramp
end
let upper = seed
if upper lt ramp
  let upper = ramp
end
let upper = upper + span
{{bracket}}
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
    if wrong gt 0.5
      let phase = 1
      let fell = 1
      echo "slate fallback mpw {{pin}} {{pulse}} slew=$&slew seed=$&seed lower=$&lower upper=$&upper reason=wrong_seed"
    else
      if inside lt 0.5
        if lower gt ramp
          let phase = 1
          let fell = 1
          echo "slate fallback mpw {{pin}} {{pulse}} slew=$&slew seed=$&seed lower=$&lower upper=$&upper reason=seed_high"
        end
      end
    end
  end
end
{{results}}
