.subckt ota VDD C1 C2 INN D1 D2 TAIL OUT GATE VLREF HOLD HOLDB SHORT SHORTB PRESET PRESETB IBIAS VSS

* BIAS
XMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMB2 PB IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMB3 PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMT TAIL PB VDD VDD sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=4p ps=18u pd=18u              ; 2 uA PTAT tail, pair in weak inversion

* FIRST STAGE LOADS
* Each load carries 1 uA from the pair and half the trim DAC's 0.9 uA.
XML2 D2 D2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XML1 D1 D2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u

* SECOND STAGE
* MN2 is three loads wide at three times their current, so D1 balances at D2's level.
XMN2 OUT D1 VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=6p ad=6p ps=26u pd=26u             ; 4.3 uA
XMP2 OUT PB VDD VDD sg13_hv_pmos w=16u l=4u ng=4 as=8p ad=8p ps=34u pd=34u             ; 4 uA, 0.5 V headroom at ss

* MILLER CAPACITOR
* SHORT opens both sides. The capacitor then floats with its normal-mode charge
* and hands OUT back at its closed-loop level.
XMSN D1 SHORTB P VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMSP D1 SHORT P VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XRZ P Q VSS rppd w=0.5u l=40u b=0                                                        ; 20 kohm, zero near the follower pole
XCC Q QO cap_cmim w=73u l=73u                                                            ; 8 pF, UGF near 0.2 MHz at the core's gain of 0.36
XMRN QO SHORTB OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMRP QO SHORT OUT VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* FIRST STAGE RESET
* With the Miller capacitor out, D1 is a high-impedance node that a railed trial
* leaves at a rail. Tying it to D2 during the preset starts every trial balanced.
XMXN D1 PRESET D2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMXP D1 PRESETB D2 VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* INPUT SWITCH
XMIN1 C1 SHORTB INN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; tens of kohm against the pair's gate
XMIP1 C1 SHORT INN VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; same as MIN1
XMIN2 C2 SHORT INN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; same as MIN1
XMIP2 C2 SHORTB INN VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; same as MIN1

* OUTPUT PRESET
* RP limits what the preset draws from VLREF to under 1 uA, while OUT still
* settles within a cycle (RP times 60 fF).
XMAN OUT PRESET PR VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; small, little charge on OUT
XMAP OUT PRESETB PR VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; same as MAN
XRP PR VLREF VSS rhigh w=0.5u l=67u b=9                                                            ; 2 Mohm

* HOLD
XMHN OUT HOLDB GATE VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; 1u long for low leakage at 125 C
XMHP OUT HOLD GATE VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; carries the normal-mode current near 2 V
XCH GATE VSS cap_cmim w=45u l=45u                                                                  ; 3 pF, droop well under 1 mV in 25 us

.ends ota
