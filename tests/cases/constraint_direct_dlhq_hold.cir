* SLATE direct hold check of sg13g2_dlhq_1, D rising after GATE falling, at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap

* supplies
vvdd VDD 0 1.2
vvss VSS 0 0

* inputs, D set with alter before every transient
vgate GATE 0 pwl(0 0)
vd D 0 pwl(0 0)

* cell and load
xdut Q D GATE VDD VSS sg13g2_dlhq_1
cq Q 0 1f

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
let gate_ramp = {{related_slew}} / 0.6
let data_ramp = {{constrained_slew}} / 0.6
let written = {{written}}
let tedge = 3e-9
let tstop = 9e-9
let hold = 0
let td0 = 0
let td1 = 0

* GATE opens at 0.2 ns, so Q takes 0, and closes at 3 ns (50%), and Q must keep 0.
let tg0 = 0.2e-9
let tg1 = tg0 + gate_ramp
let tg2 = tedge - gate_ramp / 2
let tg3 = tg2 + gate_ramp
alter @vgate[pwl] = [ 0 0 $&tg0 0 $&tg1 $&supply $&tg2 $&supply $&tg3 0 ]

* transparent: D rises 1 ns ahead of the closing edge, so Q follows it
let hold = -1e-9
let td0 = tedge + hold - data_ramp / 2
let td1 = td0 + data_ramp
alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&supply ]
tran 2p $&tstop 0 2p
wrdata relaxed.txt v(d) v(gate) v(q)

* at the written hold
let hold = written
let td0 = tedge + hold - data_ramp / 2
let td1 = td0 + data_ramp
alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&supply ]
tran 2p $&tstop 0 2p
wrdata written.txt v(d) v(gate) v(q)

* 5 ps inside it, D 5 ps earlier
let hold = written - 5e-12
let td0 = tedge + hold - data_ramp / 2
let td1 = td0 + data_ramp
alter @vd[pwl] = [ 0 0 $&td0 0 $&td1 $&supply ]
tran 2p $&tstop 0 2p
wrdata inside.txt v(d) v(gate) v(q)

echo "direct end"
quit
.endc
.end
