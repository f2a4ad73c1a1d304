* session drives and a 1 pF capacitor, no shunt option
.option method=gear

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
