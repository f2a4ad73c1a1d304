* linear 1 pF capacitor on PIN
.option method=gear
* the prepared pad netlist sets this; the integrators have no DC path of their own
.option rshunt=1e12

* pin drive and charge integrator (1 V per pC)
{{DRIVES}}

* device
c1 PIN 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{{ANALYSES}}
quit
.endc
.end
