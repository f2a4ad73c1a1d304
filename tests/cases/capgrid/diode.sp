* reverse-biased junction diode on PIN
.option method=gear
* the prepared pad netlist sets this; the integrators have no DC path of their own
.option rshunt=1e12

* junction model
.model dj d(is=1e-18 cjo=1p vj=0.7 m=0.5 tt=0)

* pin drive and charge integrator (1 V per pC)
{{DRIVES}}

* device
d1 0 PIN dj

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{{ANALYSES}}
quit
.endc
.end
