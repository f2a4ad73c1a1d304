* {{TITLE}}
.option scale=1e-6
* no KLU here: ngspice's AC operating point of the extracted pad fails to
* converge with it, and converges with the default solver
.lib {{MODELS}} {{PROCESS}}
.include {{NETLIST}}
* netlist md5 {{NETLIST_MD5}}
.temp {{TEMPERATURE}}

* supplies
{{SUPPLIES}}

* control pins
{{CONTROLS}}

* pin drive
{{DRIVE}}

* pad
{{INSTANCE}}

.control
set num_threads=1
set altshow
set filetype=binary
set numdgt=15
{{ANALYSES}}
quit
.endc
.end
