model: the core's resistors against temperature, transistors held off
* Three passes, each with every junction of the array at or near zero bias, because the
* solver's junction shunt (gmin) on 192 units otherwise shows up as a resistor error of
* 0.1 %. Emitter string and R0 first, then the collector loads with the collectors on
* ground, then the divider with the Brokaw pair's emitters lifted to VB.
VCORE VCORE 0 0.3
VC1 C1 0 0.3
VC2 C2 0 0.3
VREF VREF 0 0.3
VVB VB 0 0.3
VE1 E1 0 0.35
VE2 E2 0 0.25
VX X 0 0.2
IQ6E 0 Q6E 1m
VQ6C Q6C 0 0.2
XDUT VCORE VREF VB C1 C2 0 0 0 0 0 Q6C E1 E2 X Q6E 0 core

.option reltol=1e-7 vntol=1e-10 abstol=1e-16

.control
* EMITTER STRING AND R0
dc temp -40 125 5
let r1 = 0.1 / (-i(ve1))
let r2 = 0.05 / (-i(ve1) - i(ve2))
let r3 = 0.2 / (-i(ve1) - i(ve2) - i(vx))
let r0 = v(q6e) / 1m
wrdata string.txt r1 r2 r3 r0

* COLLECTOR LOADS
alter vvb dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vcore dc = 1
alter ve1 dc = 0
alter ve2 dc = 0
alter vx dc = 0
alter vq6c dc = 0
alter vref dc = 0
dc temp -40 125 5
let rc1 = 1 / i(vc1)
let rc2 = 1 / i(vc2)
wrdata loads.txt rc1 rc2

* DIVIDER
alter vvb dc = 1.04
alter vc1 dc = 1.04
alter vc2 dc = 1.04
alter vcore dc = 1.04
alter ve1 dc = 1.04
alter ve2 dc = 1.04
alter vx dc = 0
alter vq6c dc = 0
alter vref dc = 1.232
dc temp -40 125 5
let rt = 0.192 / (-i(vref))
let rb = 1.04 / (-i(vvb) + 0.192 / rt)
wrdata divider.txt rt rb
.endc
.end
