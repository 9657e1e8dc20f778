model: VBE, beta and collector-substrate leakage of single npn13G2 units
* Q2 and Q1 units at their densities in the core at 27 C and a Q6 unit near its
* current at 125 C. Bases sit at the level of VB and collectors 0.13 V above it, so the
* collector-substrate junction sees the core's 1.17 V. Each substrate has its own
* source, so the leakage can be taken out of the collector current.
VB2 B2 0 0
VB1 B1 0 0
VB6 B6 0 0
VC2 C2 0 0.13
VC1 C1 0 0.13
VC6 C6 0 0.6
VS2 S2 0 -1.04
VS1 S1 0 -1.04
IE2 E2 NEG 0.235u
IE1 E1 NEG 7.33n
IE6 E6 NEG 1u
VNEG NEG 0 -2
XQ2 C2 B2 E2 S2 npn13G2 Nx=1 selft=0
XQ1 C1 B1 E1 S1 npn13G2 Nx=1 selft=0
XQ6 C6 B6 E6 0 npn13G2 Nx=1 selft=0

* The fits need VBE to a few uV, far below what the macro's tolerances give.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16

.control
dc temp -40 125 1
let vbe2 = -v(e2)
let vbe1 = -v(e1)
let vbe6 = -v(e6)
let ic2 = -i(vc2) - i(vs2)
let ic1 = -i(vc1) - i(vs1)
let ic6 = -i(vc6)
let ib2 = -i(vb2)
let ib1 = -i(vb1)
let ib6 = -i(vb6)
let leak = i(vs1)
wrdata unit.txt vbe2 vbe1 vbe6 ic2 ic1 ic6 ib2 ib1 ib6 leak
.endc
.end
