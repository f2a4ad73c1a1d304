* eight 1 pF capacitors on P1 to P8, one session
.option method=gear
* the prepared pad netlist sets this; the integrators have no DC path of their own
.option rshunt=1e12

* pin drives and charge integrators (1 V per pC)
{{DRIVES}}

* devices
c1 P1 0 1p
c2 P2 0 1p
c3 P3 0 1p
c4 P4 0 1p
c5 P5 0 1p
c6 P6 0 1p
c7 P7 0 1p
c8 P8 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{{ANALYSES}}
quit
.endc
.end
