* SLATE direct CLK high pulse check of sg13g2_slgcp_1 at tt, 0.005 ns transition
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap

* supplies
vvdd VDD 0 1.2
vvss VSS 0 0

* the enable is high and the test enable low, so the latch holds 1 through the pulse
vclk CLK 0 pwl(0 0)
vgate GATE 0 1.2
vsce SCE 0 0

* cell and load
xdut GCLK CLK GATE SCE VDD VSS sg13g2_slgcp_1
cgclk GCLK 0 1f

.control
set num_threads=1
set noinit

* Vectors are made before the first transient so that they live in the const plot.
let supply = 1.2
let ramp = 0.005e-9 / 0.6
let t0 = 1e-9
let high = {{high}}
let width = 0
let ta = 0
let tb = 0
let tc = 0
let tjudge = 0
let tstop = 0
let peak = 0
let tail = 0

* GCLK must rise through 90% of the supply and be back under 10% at the end
foreach scale 0.7 1.0 1.03
  let width = $scale * high
  let ta = t0 + ramp
  let tb = t0 + width
  let tc = tb + ramp
  let tjudge = tc + 3e-9
  let tstop = tjudge + 1e-10
  alter @vclk[pwl] = [ 0 0 $&t0 0 $&ta $&supply $&tb $&supply $&tc 0 ]
  tran 1p $&tstop 0 5p
  meas tran peak max v(gclk) from=$&t0 to=$&tjudge
  meas tran tail find v(gclk) at=$&tjudge
  echo "direct high scale=$scale width=$&width peak=$&peak tail=$&tail"
end

echo "direct end"
quit
.endc
.end
