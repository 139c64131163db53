* SLATE direct setup check of sg13g2_dfrbp_1, D rising to CLK rising, at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap

* supplies
vvdd VDD 0 1.2
vvss VSS 0 0

* inputs, D set with alter before every transient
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
set wr_singlescale
set wr_vecnames

* Vectors are made before the first transient so that they live in the const plot.
* Ramps are linear, so the 20-80% transition is 0.6 of the full ramp.
* Transients take a 2 ps step, five times finer than the characterisation's,
* so that this bench is the closer of the two to the converged limit.
let supply = 1.2
let clock_ramp = {{related_slew}} / 0.6
let data_ramp = {{constrained_slew}} / 0.6
let written = {{written}}
let tedge = 3e-9
let tstop = 9e-9
let setup = 0
let td0 = 0
let td1 = 0

* The pulse at 0.2 ns loads 0 into Q, and the edge at 3 ns (50%) must load 1.
let tc0 = 0.2e-9
let tc1 = tc0 + clock_ramp
let tc2 = 1e-9
let tc3 = tc2 + clock_ramp
let tc4 = tedge - clock_ramp / 2
let tc5 = tc4 + clock_ramp
alter @vclk[pwl] = [ 0 0 $&tc0 0 $&tc1 $&supply $&tc2 $&supply $&tc3 0 $&tc4 0 $&tc5 $&supply ]

* relaxed: D rises 1 ns ahead of the edge
let setup = 1e-9
let td0 = tedge - setup - data_ramp / 2
let td1 = td0 + data_ramp
alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&supply ]
tran 2p $&tstop 0 2p
wrdata relaxed.txt v(d) v(clk) v(q)

* at the written setup
let setup = written
let td0 = tedge - setup - data_ramp / 2
let td1 = td0 + data_ramp
alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&supply ]
tran 2p $&tstop 0 2p
wrdata written.txt v(d) v(clk) v(q)

* 5 ps inside it, D 5 ps later
let setup = written - 5e-12
let td0 = tedge - setup - data_ramp / 2
let td1 = td0 + data_ramp
alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&supply ]
tran 2p $&tstop 0 2p
wrdata inside.txt v(d) v(clk) v(q)

echo "direct end"
quit
.endc
.end
