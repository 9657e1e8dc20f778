* VCORE sits a fixed step above VREF: VCORE = VREF - |VGS(MR)| + |VGS(MSH)|. A cascade
* of one PMOS source from VDD and a PMOS shunt keeps VDD off the collector loads, and
* VCORE can never rise more than about 0.3 V above VREF, which bounds VCE of the core.
.subckt iso VDD VREF VCORE IBIAS VSS

* BIAS
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMNM PD IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMPD PD PD VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u

* CORE SUPPLY
* The source follows rhigh and the core rppd, and the kit draws the two apart. With
* rhigh at its slow end and rppd at its fast end the source loses 28 % against the
* core, so it is sized for 1.5 times the core at typical.
XMPS VCORE PD VDD VDD sg13_hv_pmos w=80u l=4u ng=20 as=40p ad=40p ps=176u pd=176u  ; 20 uA at 27 C

* SHUNT
XMNR W IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u          ; 0.5 uA out of VREF through MR
XMR VREF W W VREF sg13_hv_pmos w=10u l=1u ng=1 as=5p ad=5p ps=21u pd=21u           ; wide, weak inversion
XMSH VSS W VCORE VCORE sg13_hv_pmos w=10u l=1u ng=1 as=5p ad=5p ps=21u pd=21u        ; same size as MR at ten times its current

.ends iso
