* {{pins}} asserted together, {{order}} first
{{statics}}
let tries = 0
let settled = 0
* A breakpoint just before tstop sets the last step, and a transient that
* still aborts runs again with tstop moved.
while settled lt 0.5
  let tstop = {{tstop}} + tries * {{retry_shift}}
  let tlast = tstop - {{last_step}}
  alter @{{source}}[pwl] = [ {{prefix}} $&tlast {{level}} ]
  tran {{tstep}} $&tstop 0 {{tstep}}
  let n = length(time)
  let tend = time[n-1]
  let settled = 1
  if tend lt tstop - {{short}}
    if tries lt {{retries}}
      echo "slate retry state {{order}} tend=$&tend tstop=$&tstop"
      destroy
      let tries = tries + 1
      let settled = 0
    end
  end
end
{{levels}}
echo "slate step state {{order}} tend=$&tend tstop=$&tstop"
echo "slate state {{order}}{{fields}}"
destroy
