* search state, made before the first transient so that it lives in the const plot
* and keeps its value across the plots that each tran opens
let slew = 0
let ramp = 0
let lower = 0
let excess = 0
let hi = 0
let lo = 0
let t0 = 0
let window = 0
let delay = 0
let widened = 0
let doublings = 0
let steps = 0
let count = 0
let edge = 0
let result = 0
let state = 0
let cur = 0
let width = 0
let flat = 0
let ta = 0
let tb = 0
let tc = 0
let tstop = 0
let pass = 0
let tedge = 0
