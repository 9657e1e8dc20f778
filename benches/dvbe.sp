dVBE of two unit npn13G2 instances at the Q2 density
* Each unit has its own instance, so each draws its own saturation current.
IA 0 BA 0.33u
IB 0 BB 0.33u
XQA BA BA 0 0 npn13G2 Nx=1
XQB BB BB 0 0 npn13G2 Nx=1

.control
op
let dvbe = 1000 * (v(ba) - v(bb))
print dvbe
.endc
.end
