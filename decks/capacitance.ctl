* capacitance {{pin}}, side state {{mask}}
{{statics}}
alter @{{source}}[pwl] = [ 0 0 {{t1}} 0 {{t2}} {{vdd}} {{t3}} {{vdd}} {{t4}} 0 {{tstop}} 0 ]
tran {{tstep}} {{tstop}} 0 {{tstep}}
let n = length(time)
let tend = time[n-1]
meas tran charge_rise integ i({{source}}) from={{t1}} to={{t3}}
meas tran charge_fall integ i({{source}}) from={{t3}} to={{tstop}}
let rise = -charge_rise / {{vdd}}
let fall = charge_fall / {{vdd}}
echo "slate step cap {{pin}} side={{mask}} tend=$&tend tstop={{tstop}}"
echo "slate cap {{pin}} side={{mask}} rise=$&rise fall=$&fall"
