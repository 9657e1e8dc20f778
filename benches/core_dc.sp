Core alone: balance point of the Brokaw pair and its dVBE
* VREF is swept from a source and the balance is where V(C1) = V(C2), as the OTA would
* hold it. There Ic2/Ic1 = Rc1/Rc2 = 8 and Q1 has 4 times Q2's emitters, so
* V(E1) - V(E2) should be VT ln 32. VCORE sits 0.3 V above the nominal VREF, as the iso
* stage holds it, and Q6's collector hangs on VCORE.
VVDD VDDSRC 0 {vdd}
VCORE CORESRC 0 1.53
RCORE CORESRC VCORE 100
VREFIN REFSRC 0 1.23
RREF REFSRC VREF 100
RTAIL VDDSRC TAIL 600k
RD1 D1 0 100k
RD2 D2 0 100k
XDUT VCORE VREF VB C1 C2 C2 C1 TAIL D1 D2 VCORE E1 E2 X Q6E 0 core
BVT VT 0 V = 8.617333e-5 * (temper + 273.15)
RVT VT 0 1MEG

.control
dc VREFIN 1.10 1.36 0.5m
meas dc vref_bal_v find v(vref) when v(c1)=v(c2)
meas dc vb_v find v(vb) when v(c1)=v(c2)
meas dc e1_bal find v(e1) when v(c1)=v(c2)
meas dc e2_bal find v(e2) when v(c1)=v(c2)
meas dc vt_bal find v(vt) when v(c1)=v(c2)
let dvbe_mv = 1000 * (e1_bal - e2_bal)
let dvbe_ratio = (e1_bal - e2_bal) / (vt_bal * ln(32))
print vref_bal_v vb_v dvbe_mv dvbe_ratio
.endc
.end
