* SLATE testbench {{cell}} at {{corner}} ({{section}}, {{vdd}} V, {{temperature}} C)
.lib cornerMOSlv.lib {{section}}
.include {{cell}}.sp
.temp {{temperature}}
.option {{options}}

* supplies
vvdd VDD 0 {{vdd}}
vvss VSS 0 0

* inputs, rewritten with alter before every transient
{{sources}}

* cell and loads
xdut {{ports}} {{cell}}
{{loads}}

.control
set num_threads=1
set noinit
{{script}}
echo "slate end"
quit
.endc
.end
