.subckt ota VDD C1 C2 INN D1 D2 TAIL OUT GATE VLREF HOLD HOLDB SHORT SHORTB PRESET PRESETB IBIAS VSS

* BIAS
XMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMB2 PB IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMB3 PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMT TAIL PB VDD VDD sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=4p ps=18u pd=18u              ; 2 uA PTAT tail, pair in weak inversion

* FIRST STAGE LOADS
* Each load carries 1 uA from the pair and half the trim DAC's 0.9 uA. The loads set
* the 0.1 to 10 Hz noise, and their flicker noise at the input falls with the square of L.
XML2 D2 D2 VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=4p ad=4p ps=17u pd=17u                ; 8u long, 16 uV rms at tt against 37 at 4u/2u
XML1 D1 D2 VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=4p ad=4p ps=17u pd=17u                ; as ML2

* SECOND STAGE
* MN2 has three times the loads' W/L at three times their current, so D1 balances at
* D2's level. It stays 2u long to keep its gate capacitance off D1: at 48u/8u the
* calibration ended two codes high at tt (0.68 mV).
* MN2S and MP2S cut both halves off while PRESET is high, so the preset switch has
* nothing to fight and draws no current from VLREF. In normal mode they are fully on
* and drop a few mV.
XMN2 OUT D1 SN2 VSS sg13_hv_nmos w=6u l=2u ng=3 as=3p ad=3p ps=14u pd=14u               ; 4.3 uA, three times a load's W/L; 2u long, because at 8u the trim ended two codes high
XMN2S SN2 PRESETB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XMP2 OUT PB SP2 VDD sg13_hv_pmos w=16u l=4u ng=4 as=8p ad=8p ps=34u pd=34u             ; 4 uA, 0.5 V headroom at ss
XMP2S SP2 PRESET VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=4p ad=4p ps=18u pd=18u

* MILLER CAPACITOR
* The capacitor keeps its normal-mode voltage through the calibration. Its OUT side
* opens with HOLD and its D1 side moves onto D2 with SHORT, so neither plate can
* drift with the junction leakage at 125 C. The OUT side closes again with HOLD, on
* the edge where the second stage comes back, so D1 lands at its closed-loop level.
* Closing it with SHORT, a cycle earlier onto OUT preset at VLREF, wrote VLREF - GATE
* into the capacitor and kicked the gate at the hand-back.
XMSN D1 SHORTB P VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMSP D1 SHORT P VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMSD P SHORT D2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XRZ P Q VSS rppd w=0.5u l=120u b=0                                                       ; 60 kohm, zero near the follower pole with up to 100 pF on VREF
XCC Q QO cap_cmim w=103.3u l=103.3u                                                      ; 16 pF, UGF near 0.1 MHz at tt, below the follower pole with 100 pF on VREF
* Two halves in parallel, one on HOLD and one on its delayed copy, so the OUT side
* opens only after the hold switch and closes at once.
XMRN QO HOLDB OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMRP QO HOLD OUT VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMRND QO HOLDDB OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMRPD QO HOLDD OUT VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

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
* With the second stage off, OUT settles on VLREF within a few tens of ns. RP spreads
* the charge of a railed OUT so that VLREF is not yanked, and limits what passes
* between VLREF and the gate if HOLD falls a little before PRESET.
XMAN OUT PRESET PR VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAP OUT PRESETB PR VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP PR VLREF VSS rhigh w=0.5u l=67u b=0                                                     ; 200 kohm
* COUT brings OUT to the 100 fF or more that the latch's balance assumes, and slows
* the railed OUT's edges during the trials, at which the HBT array stopped the
* solver at ff_hot.
XCOUT OUT VSS cap_cmim w=8u l=8u                                                              ; 96 fF

* HOLD
* The hold switch closes some 50 ns after PRESET falls. By then both halves of the
* second stage are on and OUT has settled on the Miller capacitor's voltage, which
* is the held gate's level. Closed together, the few ns by which MN2 turns on before
* MP2 took 80 fC from the gate at ff_hot.
XRHD HOLD HOLDD VSS rhigh w=0.5u l=34u b=9                                                        ; 1 Mohm
XCHD HOLDD VSS cap_cmim w=5u l=5u                                                                   ; 37 fF
XRHDB HOLDB HOLDDB VSS rhigh w=0.5u l=34u b=9                                                     ; as RHD
XCHDB HOLDDB VSS cap_cmim w=5u l=5u                                                                 ; as CHD
XMHN OUT HOLDDB GATE VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; 1u long for low leakage at 125 C
XMHP OUT HOLDD GATE VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; carries the normal-mode current near 2 V
XCH GATE VSS cap_cmim w=45u l=45u                                                                  ; 3 pF, droop well under 1 mV in 25 us

.ends ota
