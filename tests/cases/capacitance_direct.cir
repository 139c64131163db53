* SLATE second pin-capacitance method: sg13g2_dfrbp_1 {{pin}} at tt, stepped through a series resistor
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25
.option method=trap

* supplies
vvdd VDD 0 1.2
vvss VSS 0 0

* measured pin, 1 ps edges into the series resistor, each held until the pin has settled
vstep drive 0 pwl(0 0 {{rise}} 0 {{high}} 1.2 {{fall}} 1.2 {{low}} 0)
rseries drive {{pin}} {{resistance}}

* the other inputs, ideal
vfirst {{first}} 0 {{first_level}}
vsecond {{second}} 0 {{second_level}}

* cell and loads
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
cq Q 0 1f
cqn Q_N 0 1f

.control
set num_threads=1
set noinit
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {{stop}} 0 5p
wrdata trace.txt v(drive) v({{pin}})
echo "direct end"
quit
.endc
.end
