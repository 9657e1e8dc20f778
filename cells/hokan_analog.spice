.subckt hokan_analog VDD VDDD VSS VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL

* BLOCKS
* INP is C2 (see the core's sign chain); the OTA's switch picks C1 or C2 for INN.
XCORE VCORE VREF VB C1 C2 C2 INN TAIL D1 D2 Q6C E1 E2 X Q6E VSS core
XOTA VDD C1 C2 INN D1 D2 TAIL OUT GATE VLREF HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB IB_OTA VSS ota
XDAC VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 IB_OTA VSS trimdac
XFOL VDD GATE VREF VLREF Q6C VCORE IB_FOL VSS follower
XSTART VDD VCORE VREF D1 IB_OTA IB_FOL IB_ISO POK VSS startup
XISO VDD VREF VCORE IB_ISO VSS iso
XLATCH VDD VDDD LCLK OUT VLREF POK CMP POKL VSS latch

* WIRE LOAD ESTIMATES
* About 0.1 fF/um of Metal2 over field for the routes of the floorplan sketch.
CW_VREF VREF VSS 30f
CW_C1 C1 VSS 15f
CW_C2 C2 VSS 20f
CW_INN INN VSS 10f
CW_D1 D1 VSS 10f
CW_D2 D2 VSS 10f
CW_TAIL TAIL VSS 5f
CW_OUT OUT VSS 20f
CW_GATE GATE VSS 15f
CW_VLREF VLREF VSS 20f
CW_VCORE VCORE VSS 20f
CW_Q6C Q6C VSS 15f

.ends hokan_analog
