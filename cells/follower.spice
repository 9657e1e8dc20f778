.subckt follower VDD GATE VREF VLREF Q6C VCORE IBIAS VSS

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
* A second follower feeds Q6 from VDD, so its collector current (about 60 uA at 125 C
* at tt by the model bench) never loads VREF, VCORE or the main follower. Its gate is on VCORE, not on
* GATE: VCORE is held a fixed step above VREF and collapses when VREF overshoots during
* start-up, while GATE runs up with the overshoot and took VCE6 to 1.61 V at ss_cold.
XMQ VDD VCORE Q6C VSS sg13_hv_nmos w=20u l=1u ng=2 as=5p ad=5p ps=22u pd=22u       ; VCE6 0.57 to 0.73 V from -40 to 125 C
XMQS Q6C IBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=2 as=4p ad=4p ps=18u pd=18u       ; 2 uA

.ends follower
