.subckt trimdac VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 IB VSS

* The reference amplifier is a cell of its own, so that the loop bench can break
* the reference loop between RT and the amplifier's input.
XBANK VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 RT PG GA VSS dacbank
XAMP VDD VREF RT PG GA IB VSS dacamp

.ends trimdac

.subckt dacamp VDD VREF FB PG GA IB VSS
XMTP NTB PG VDD VDD sg13_hv_pmos w=32u l=16u ng=32 as=6.23p ad=6.08p ps=53.4u pd=51.8u            ; 32 units, half of MREF, 0.18 uA, charges GA fast at start-up
XMTB NTB NTB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; tail mirror
XMTT NT NTB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; tail, same as MTB
XMNA GA FB NT VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   ; 4 um2, sigma(dVT) 5 mV, 0.4 % of VREF
XMNB PM VREF NT VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; same as MNA
XMPM PM PM VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; load mirror
XMPO GA PM VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                  ; same as MPM
XCGA GA VSS cap_cmim w=7u l=7u                                                                         ; 74 fF, 60 deg or more with the RT pole

* START-UP
* The 192 source units put about 8 pF on PG, far too much for MSTART's 0.14 uA alone.
* While GA is low, that is until the amplifier drives MPASS, PG is pulled by twice the
* OTA's bias current. The bank then carries that current, and a held code steers up to
* all of it into D1, so it must stay well within what the start-up kick can sink.
XMKU1 KU1 VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; long pull-up, tens of nA once GA is up
XMKU2 KD VSS KU1 VDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; as MKU1
XMKN KD GA VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   ; holds KD low from GA near 0.7 V, far below GA's 1.8 V
XMPKS PG KD PK VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; switch, open once GA is up
XMPK PK IB VSS VSS sg13_hv_nmos w=8u l=4u ng=2 as=1.9p ad=1.5p ps=11u pd=8.8u                       ; two of the OTA's 4u/4u bias diode, 1.2 uA at ss_cold to 3.6 uA at ff_hot

.ends dacamp

.subckt dacbank VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 RT PG GA VSS

* LEVEL SHIFTERS
XUC0 VDD VDDD VSS CODE0 B0 B0B upshift
XUC1 VDD VDDD VSS CODE1 B1 B1B upshift
XUC2 VDD VDDD VSS CODE2 B2 B2B upshift
XUC3 VDD VDDD VSS CODE3 B3 B3B upshift
XUC4 VDD VDDD VSS CODE4 B4 B4B upshift
* Bit 5 is inverted before its shifter and taken back from OUTB, so a dead VDDD
* gives code 32.
XINV5 CODE5B CODE5 VDDD VSS sg13g2_inv_1
XUC5 VDD VDDD VSS CODE5B B5B B5 upshift
XUH VDD VDDD VSS HOLD HOLDH HOLDHB upshift
XUS VDD VDDD VSS SHORT SHORTH SHORTHB upshift
XUP VDD VDDD VSS PRESET PRESETH PRESETHB upshift

* REFERENCE CURRENT
* RT is held at VREF, so the reference is VREF over an rhigh like the bias
* generator's, and the step at the OTA input is VREF times a ratio of rhigh.
XRREF RT VSS VSS rhigh w=0.5u l=57.4u b=19                                                           ; 3.4 Mohm, 0.35 uA
XMPASS PG GA RT VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; moderate inversion, GA near 1.8 V
* MSTART conducts only while RT is a threshold below VREF. Its current ends in
* RREF too, so it adds no error once the loop runs.
XMSTART PG VREF RT VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; wide, lifts RT close to VREF at start-up
XMREF PG PG VDD VDD sg13_hv_pmos w=64u l=16u ng=64 as=12.5p ad=12.2p ps=89.9u pd=88.3u           ; 64 units of 1u/16u, one unit is the LSB

* BINARY SOURCES
* Units of 16 um2 keep the carry from 31 to 32 (63 units against each other) within a
* quarter LSB at one sigma when cold, where gm/Id is highest.
XMS0 N0 PG VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1 unit
XMS1 N1 PG VDD VDD sg13_hv_pmos w=2u l=16u ng=2 as=0.53p ad=0.38p ps=4.36u pd=2.76u                 ; 2 units
XMS2 N2 PG VDD VDD sg13_hv_pmos w=4u l=16u ng=4 as=0.91p ad=0.76p ps=7.64u pd=6.04u                 ; 4 units
XMS3 N3 PG VDD VDD sg13_hv_pmos w=8u l=16u ng=8 as=1.67p ad=1.52p ps=14.2u pd=12.6u                 ; 8 units
XMS4 N4 PG VDD VDD sg13_hv_pmos w=16u l=16u ng=16 as=3.19p ad=3.04p ps=27.3u pd=25.7u               ; 16 units
XMS5 N5 PG VDD VDD sg13_hv_pmos w=32u l=16u ng=32 as=6.23p ad=6.08p ps=53.4u pd=51.8u               ; 32 units
XMSH NH PG VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1 unit, fixed

* STEERING
* A set bit sends its current into D1, which moves OUT down like a higher INN.
* D1 and D2 sit near 0.6 V, where only NMOS switches conduct well.
XMW0A N0 B0 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; nA currents, smallest switch
XMW0B N0 B0B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; same as MW0A
XMW1A N1 B1 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; same as MW0A
XMW1B N1 B1B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; same as MW0A
XMW2A N2 B2 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; same as MW0A
XMW2B N2 B2B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; same as MW0A
XMW3A N3 B3 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; same as MW0A
XMW3B N3 B3B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; same as MW0A
XMW4A N4 B4 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; same as MW0A
XMW4B N4 B4B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; same as MW0A
XMW5A N5 B5 D1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; same as MW0A
XMW5B N5 B5B D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; same as MW0A
* The fixed unit always goes to D2, so code 32 gives 32 units on each side.
XMWH NH VDD D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; matches the bit switches

* ROUNDING UNIT
* One code moves two units between D1 and D2, so one more unit into D2 during the trials
* sets the tried code half a step lower. The SAR keeps the highest code whose trial
* still asks for more, so it now ends on the code nearest to zero offset, and the
* residual is within half a step instead of one. In normal mode the unit is dumped.
XMSR NR PG VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; 1 unit, half a step at the input
XMWRA NR SHORTH D2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; matches the bit switches
XMWRB NR SHORTHB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; dumps the unit in normal mode

.ends dacbank
