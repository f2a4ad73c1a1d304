* {{TITLE}}
.option scale=1e-6
.option klu
* trapezoidal integration rings between an ideal source and the pad's capacitance
.option method=gear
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
set wr_singlescale
set wr_vecnames
set numdgt=15
{{ANALYSES}}
quit
.endc
.end
