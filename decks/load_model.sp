* {{TITLE}}
.include {{MODEL}}
* model md5 {{MODEL_MD5}}
.option method=gear klu

* pin drive
{{DRIVE}}

* state hold
{{HOLD}}

* load model
x1 {{PIN}} 0 {{NAME}}
{{NODESET}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
{{ANALYSES}}
quit
.endc
.end
