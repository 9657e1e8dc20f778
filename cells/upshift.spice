.subckt upshift VDD VDDD VSS IN OUT OUTB

* INPUT COMPLEMENT
XINV INB IN VDDD VSS sg13g2_inv_1

* CROSS-COUPLED CORE
XMN1 X IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ pulls X down from a 1.08 V gate at ss, -40 C
XMN2 Y INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ same as MN1
XMP1 X Y VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ long, so MN1 wins at VDD 3.6 V
XMP2 Y X VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ same as MP1
XMN5 Y X VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ weak keeper, finishes the default pull of Y

* DEFAULT WITHOUT VDDD
* GB sits at a third of VDD, below VDDD plus a threshold, so MN3 only conducts
* once VDDD has gone. It then drains Y into VDDD through the diode MN4, which
* blocks current from VDDD into a low Y. MPB and MPC need wells of their own.
XMPA NA NA VDD VDD sg13_hv_pmos w=0.3u l=150u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ long, keeps the divider at a few nA
XMPB GB GB NA NA sg13_hv_pmos w=0.3u l=150u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ same as MPA
XMPC VSS VSS GB GB sg13_hv_pmos w=0.3u l=150u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same as MPA
XMN4 Y Y N VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ blocking diode, sized with MN3
XMN3 N GB VDDD VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ beats MP2 with a 1.0 V gate at ss, -40 C

* OUTPUT DRIVERS
XMN6 OUT X VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ 200 fF in about 10 ns, small crowbar on the slow X edge
XMP6 OUT X VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ matched to MN6
XMN7 OUTB Y VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ same as MN6
XMP7 OUTB Y VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ same as MP6

.ends
