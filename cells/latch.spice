.subckt latch VDD VDDD CLK OUT VLREF POK CMP POKL VSS

* CLOCK UP-SHIFT
XCK VDD VDDD VSS CLK CK CKB upshift

* CLOCK PHASES
* The up-shifter raises CK before it lowers CKB and raises CKB before it lowers CK,
* because each slow pull-up waits for the fast pull-down on the other side. The input
* switches follow CK and the tail takes CKB inverted, so the switches open about 3 ns
* before the evaluation and close about 3 ns after the reset. The charge of the
* evaluation therefore stays on the sampling capacitors and does not reach OUT.
XME1 EV CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ drives the tail and four resets
XME2 EV CKB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ drives the tail and four resets
XMK1 SWB CK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ sharpens the slow CK edge
XMK2 SWB CK VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ sharpens the slow CK edge
XMK3 SW SWB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ fast edge splits the switch charge evenly
XMK4 SW SWB VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ fast edge splits the switch charge evenly

* INPUT SAMPLING
* PMOS switches, because an NMOS gate at 3.0 V cannot pass 2.4 V.
XMW1 GP SW OUT VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ small, little channel charge
XMW2 GN SW VLREF VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as MW1
XMW3 OUT SWB OUT VDD sg13_hv_pmos w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ half of MW1, takes back its charge
XMW4 VLREF SWB VLREF VDD sg13_hv_pmos w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as MW3
XCS1 GP VSS cap_cmim w=5u l=5u    $ 37 fF, keeps the source-impedance offset under 0.5 mV
XCS2 GN VSS cap_cmim w=5u l=5u    $ as CS1
XCVL VLREF VSS cap_cmim w=8u l=8u  $ 96 fF, gives VLREF the switch-edge impedance of OUT

* STRONGARM
XMT T EV VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ long, keeps the pair near weak inversion
XMI1 P GP T VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ NMOS pair for 2.4 V at VDD 3.0 V
XMI2 Q GN T VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ as MI1
XMN1 RP RQ P VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ regeneration, small nodes
XMN2 RQ RP Q VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ as MN1
XMP1 RP RQ VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ regeneration, small nodes
XMP2 RQ RP VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as MP1
XMS1 RP EV VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset in well under 500 ns
XMS2 RQ EV VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as MS1
XMS3 P EV VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as MS1
XMS4 Q EV VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as MS1

* DECISION BUFFERS
* Inverters load RP and RQ equally whatever the SR state, which a gate input of the
* SR latch would not.
XMR1 SET RP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ light load on RP
XMR2 SET RP VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ light load on RP
XMR3 RESET RQ VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as MR1
XMR4 RESET RQ VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as MR2

* SR LATCH
XMA1 A RESET VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NOR of RESET and SB, stacked PMOS
XMA2 S SB A VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ stacked PMOS
XMA3 S RESET VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMA4 S SB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ minimum
XMB1 B SET VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ NOR of SET and S, stacked PMOS
XMB2 SB S B VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ stacked PMOS
XMB3 SB SET VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMB4 SB S VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ minimum

* OUTPUT SHIFTERS TO VDDD
* Thick-oxide inverters on VDDD take the VDD-level gates. A high gate simply turns
* the PMOS off, and the standard cells behind them see VDDD only.
XMC1 CMPN S VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 1.08 V of gate drive at ss, -40 C
XMC2 CMPN S VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ full VDD gate drive
XCMP CMP CMPN VDDD VSS sg13g2_inv_1
XMD1 POKN POK VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as MC1
XMD2 POKN POK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as MC2
XPOK POKL POKN VDDD VSS sg13g2_inv_1

.ends
