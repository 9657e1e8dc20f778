.subckt hokan VDD VDDD VSS CLK RST_N VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE

XANALOG VDD VDDD VSS VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
XSAR VDDD VSS CLK RST_N POKL CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET LATCH_EN DONE sar_logic

* LATCH CLOCK GATE
* The latch evaluates on the falling CLK edge inside the compare cycle (LCLK = !CLK AND
* LATCH_EN). An AND with CLK gave a few-ns pulse at the rising edge where LATCH_EN falls,
* which flipped the SR latch just as the SAR sampled CMP and cost wrong codes.
XGATE LCLK CLK LATCH_EN VDDD VSS sg13g2_nor2b_1

.ends hokan
