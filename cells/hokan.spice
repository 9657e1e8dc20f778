.subckt hokan VDD VDDD VSS CLK RST_N VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE

XANALOG VDD VDDD VSS VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
XSAR VDDD VSS CLK RST_N POKL CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET LATCH_EN LCLK DONE
+ sar_logic

.ends hokan
