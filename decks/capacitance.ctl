* capacitance {{pin}}, side state {{mask}}
{{statics}}
let tries = 0
let settled = 0
* A breakpoint just before tstop sets the last step, and a transient that
* still aborts runs again with tstop moved.
while settled lt 0.5
  let tstop = {{tstop}} + tries * {{retry_shift}}
  let tlast = tstop - {{last_step}}
  alter @{{source}}[pwl] = [ 0 0 {{t1}} 0 {{t2}} {{vdd}} {{t3}} {{vdd}} {{t4}} 0 $&tlast 0 ]
  tran {{tstep}} $&tstop 0 {{tstep}}
  let n = length(time)
  let tend = time[n-1]
  let settled = 1
  if tend lt tstop - {{short}}
    if tries lt {{retries}}
      echo "slate retry cap {{pin}} side={{mask}} tend=$&tend tstop=$&tstop"
      destroy
      let tries = tries + 1
      let settled = 0
    end
  end
end
meas tran charge_rise integ i({{source}}) from={{t1}} to={{t3}}
meas tran charge_fall integ i({{source}}) from={{t3}} to=$&tstop
let rise = -charge_rise / {{vdd}}
let fall = charge_fall / {{vdd}}
echo "slate step cap {{pin}} side={{mask}} tend=$&tend tstop=$&tstop"
echo "slate cap {{pin}} side={{mask}} rise=$&rise fall=$&fall"
destroy
