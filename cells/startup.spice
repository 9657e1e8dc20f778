.subckt startup VDD VCORE VREF D1 IBIAS_OTA IBIAS_FOL IBIAS_ISO POK VSS

* BETA MULTIPLIER
XMN1 NG NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u           ; unit, weak inversion at 1 uA
XMN2 PB NG NS VSS sg13_hv_nmos w=32u l=4u ng=8 as=8p ad=8p ps=50u pd=50u          ; 8 units, so I.Rs = n.VT.ln 8
XRS NS VSS VSS rhigh w=1u l=66u b=0                                               ; 99 kohm, same type as the trim DAC's reference
XMP1 NG PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMP2 PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u

* OWN START-UP
* The pull-up is two long PMOS in series, so it draws tens of nA once the mirror has taken over.
* SU high also tells the kick sense and POK that the bias is dead.
XMSU1 SU1 VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMSU2 SU VSS SU1 VDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMSD SU NG VSS VSS sg13_hv_nmos w=16u l=4u ng=4 as=8p ad=8p ps=36u pd=36u         ; four copies of MN1, beat the pull-up at 3.6 V and -40 C
XMSI PB SU NG VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u          ; injects from PB into NG while SU is high
* The long pull-up lifts SU too slowly for a 10 us ramp, so SU sat near 0.3 V with the
* bias dead. The capacitor to VDD holds SU at most of VDD until MSD discharges it.
XCSU SU VDD cap_cmim w=10u l=10u                                                  ; 150 fF against about 25 fF on SU

* BIAS OUTPUTS
XMPO IBIAS_OTA PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMPF IBIAS_FOL PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMPI IBIAS_ISO PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u

* CORE KICK
XMPK KS PB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u          ; 0.28 uA into the sense node
XMNK KS VREF KR VSS sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
XRK KR VSS VSS rhigh w=0.5u l=200u b=0                                            ; 0.6 Mohm puts the trip near VREF 0.85 V
* Hysteresis: once the kick is off, KB bypasses the resistor, and the kick comes back
* only if VREF falls under about 0.55 V. Without it the OTA's recovery after the kick
* dips VREF under the trip again when cold, and the kick relaxes.
XMNH KS VREF KH VSS sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
XMNE KH KB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* Three inverters square up the slow sense node. The first is long, so its crossover
* current stays small while KS moves.
XMKA1 KA KS VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMKA2 KA KS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
* KS has no pull-up while PB is dead and would read "no kick", so SU forces the kick on.
XMKD KA SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMKB1 KC KA VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMKB2 KC KA VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMKI1 KB KC VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMKI2 KB KC VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* The kick pulls the OTA's first-stage output low, so the OTA's own output stage
* lifts the follower gate. A kick into the gate would drag D1 up through the Miller
* capacitor and leave the OTA pulling the gate down once the kick stops.
* The kick pulls D1 only down to the VGS of a wide diode, just under the level at which
* MN2 balances MP2. Pulled to ground, D1 jumped by 0.7 V when the kick let go, the Miller
* capacitor carried the jump onto the gate, and VREF overshot to 1.48 V at ss_cold.
XMKICK D1 KC KD VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.5p ad=0.5p ps=3u pd=3u          ; sinks far more than the 2 uA tail
XMKDI KD KD VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=10p ad=10p ps=45u pd=45u     ; W/L 20 against MN2's 3: at its VGS MN2 carries 0.15 of the kick current, under MP2's 4 uA

* VDD GOOD
* VDD against VREF through a 0.421 divider: the trip lands at 2.85 V once VREF is up.
XRDA VDD DV VSS rhigh w=0.5u l=1150u b=0
XRDB DV VSS VSS rhigh w=0.5u l=838u b=0
XMCT CT NG VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u          ; 0.25 uA tail
XMC1 CA VREF CT VSS sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMC2 CO DV CT VSS sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMCL1 CA CA VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
XMCL2 CO CA VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
XMCI1 VDDOK CO VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMCI2 VDDOK CO VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* POK = VDD GOOD AND CORE UP AND BIAS UP
XMNA1 PN VDDOK VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMNA2 PN KB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMNA3 PN VDDOK PNX VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMNA4 PNX KB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* With the bias dead, the comparator and the kick sense float toward "good", and POK
* rose from VDD 0.65 V. POK is therefore pulled up only by a copy of the bias current
* and pulled down while PN or SU is high, and it draws nothing once it is high.
XMPS PS PB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u          ; 0.25 uA, off with the bias
XMPI1 PO PN PS VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMPI3 POK SU PO VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMPI2 POK PN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMPI4 POK SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

.ends startup
