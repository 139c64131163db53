* {{pins}} asserted together, {{order}} first
{{statics}}
tran {{tstep}} {{tstop}} 0 {{tstep}}
let n = length(time)
let tend = time[n-1]
{{levels}}
echo "slate step state {{order}} tend=$&tend tstop={{tstop}}"
echo "slate state {{order}}{{fields}}"
