* inverter driving 20 fF, its input on PAD; overlap capacitance only
.option method=gear

* level 1 devices without oxide thickness have no intrinsic capacitance,
* so the gate sees exactly cgso*W and cgdo*W
.model nm nmos level=1 vto=0.5 kp=100u cgso=1n cgdo=1n
.model pm pmos level=1 vto=-0.5 kp=50u cgso=1n cgdo=1n
.subckt inverter in vdd
mn out in 0 0 nm w=10u l=1u
mp out in vdd vdd pm w=20u l=1u
cload out 0 20f
.ends

vdd vdd 0 1.8

* pin drive
{{SOURCE}}

* device
xpad PAD vdd inverter

{{RECEIVER}}

{{CONTROL}}
.end
