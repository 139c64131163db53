* SLATE transient that cannot advance: a switch that shorts the node controlling it
* A current source charges n. Above 0.5 V the switch shorts n to ground, which
* opens it again at once, so no step is small enough and ngspice aborts the run.
i1 0 n 1m
c1 n 0 1f
s1 n 0 n 0 snap
.model snap sw vt=0.5 vh=0 ron=1m roff=1e12

.control
set noinit
let tstop = 3e-9
tran 1p $&tstop uic
let count = length(time)
let tend = time[count-1]
echo "slate step mpw CLK high rise slew=9.66e-11 width=1.61e-10 verdict=fail tend=$&tend tstop=$&tstop"
echo "slate end"
quit
.endc
.end
