beta of one npn13G2 unit against temperature at the core's Q2 density
* The emitter is fed 0.33 uA, the Q2 unit current at 27 C, with VCE about 0.5 V.
VBASE B 0 0
VCOLL C 0 0.5
IEMIT E NEG 0.33u
VNEG NEG 0 -2
XQ C B E 0 npn13G2 Nx=1

.control
dc temp -40 125 1
let ic = -i(vcoll)
let ib = -i(vbase)
wrdata beta.txt ic ib
.endc
.end
