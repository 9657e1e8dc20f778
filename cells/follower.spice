.subckt follower VDD GATE VREF VLREF Q6C IBIAS VSS

* OUTPUT
XMF VDD GATE VREF VSS sg13_hv_nmos w=20u l=1u ng=2 as=10p ad=10p ps=42u pd=42u    ; about 4 uA, pole near 2 MHz with 10 pF

* SINK
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMNS VREF IBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=2 as=4p ad=4p ps=18u pd=18u      ; 2 uA

* GATE REPLICA
* MREP carries a fifth of the width at about the follower's density, so VLREF sits
* within a few tens of mV of the closed-loop gate.
XMNR PR IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMPR PR PR VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMPV VLREF PR VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMREP VLREF VLREF VREF VSS sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u pd=9u

* Q6 COLLECTOR FEED
* A second follower from GATE feeds Q6, so its collector current (up to about 90 uA at
* 125 C) never loads VREF or the main follower. The small sink holds Q6C one VGS under
* GATE while Q6 is off, about 30 mV under VREF, so VCE6 stays near 1.2 V with room
* for the start-up overshoot.
XMQ VDD GATE Q6C VSS sg13_hv_nmos w=5u l=2u ng=1 as=2.5p ad=2.5p ps=11u pd=11u     ; four times MF's density when off, 1.5 V of VGS at 125 C
XMQS Q6C IBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=2 as=4p ad=4p ps=18u pd=18u      ; 2 uA

.ends follower
