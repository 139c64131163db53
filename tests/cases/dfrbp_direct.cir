* SLATE direct pulse-width check of sg13g2_dfrbp_1 at tt, 0.0186 ns transition
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap

* supplies
vvdd VDD 0 1.2
vvss VSS 0 0

* inputs, set with alter before every transient
vclk CLK 0 pwl(0 0)
vd D 0 pwl(0 0)
vreset RESET_B 0 1.2

* cell and loads
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
cq Q 0 1f
cqn Q_N 0 1f

.control
set num_threads=1
set noinit

* Every vector is made here, before the first transient, so that it lives in the
* const plot. A name must not be a node name either (no vdd), because after a
* transient v(VDD) would be found first.
* Edges are linear, so the 20-80% transition is 0.6 of the ramp, and the pulse is
* tb - t0 wide from 50% to 50% because both of its edges take the same ramp.
let supply = 1.2
let ramp = 0.0186e-9 / 0.6
let t0 = 2.5e-9
let high = {{high}}
let low = {{low}}
let width = 0
let old = 0
let new = 0
let ta = 0
let tb = 0
let tc = 0
let tjudge = 0
let tstop = 0

* high pulse: Q holds the old D, D changes while CLK is low, Q must take it
foreach scale 0.97 1.03
  foreach d 0 1
    let width = $scale * high
    let old = (1 - $d) * supply
    let new = $d * supply
    let ta = t0 + ramp
    let tb = t0 + width
    let tc = tb + ramp
    let tjudge = tc + 3e-9
    let tstop = tjudge + 1e-10
    alter @vd[pwl] = [ 0 $&old 1.2e-9 $&old 1.22e-9 $&new ]
    alter @vclk[pwl] = [ 0 0 0.2e-9 0 0.22e-9 $&supply 0.7e-9 $&supply 0.72e-9 0 $&t0 0 $&ta $&supply $&tb $&supply $&tc 0 ]
    tran 1p $&tstop 0 5p
    meas tran qend find v(q) at=$&tjudge
    echo "direct high scale=$scale d=$d width=$&width qend=$&qend"
  end
end

* low pulse: CLK stays high while D changes, Q must take D at the closing rising edge
foreach scale 0.97 1.03
  foreach d 0 1
    let width = $scale * low
    let old = (1 - $d) * supply
    let new = $d * supply
    let ta = t0 + ramp
    let tb = t0 + width
    let tc = tb + ramp
    let tjudge = tc + 3e-9
    let tstop = tjudge + 1e-10
    alter @vd[pwl] = [ 0 $&old 1.2e-9 $&old 1.22e-9 $&new ]
    alter @vclk[pwl] = [ 0 0 0.2e-9 0 0.22e-9 $&supply $&t0 $&supply $&ta 0 $&tb 0 $&tc $&supply ]
    tran 1p $&tstop 0 5p
    meas tran qend find v(q) at=$&tjudge
    echo "direct low scale=$scale d=$d width=$&width qend=$&qend"
  end
end

echo "direct end"
quit
.endc
.end
