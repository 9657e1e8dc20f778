* Trim held at mid-scale 32 and the calibration controls low, from kit tie cells on VDDD.
XTIEHI CODE5 VDDD 0 sg13g2_tiehi
XTIELO0 CODE0 VDDD 0 sg13g2_tielo
XTIELO1 CODE1 VDDD 0 sg13g2_tielo
XTIELO2 CODE2 VDDD 0 sg13g2_tielo
XTIELO3 CODE3 VDDD 0 sg13g2_tielo
XTIELO4 CODE4 VDDD 0 sg13g2_tielo
XTIELO5 HOLD VDDD 0 sg13g2_tielo
XTIELO6 SHORT VDDD 0 sg13g2_tielo
XTIELO7 PRESET VDDD 0 sg13g2_tielo
XTIELO8 LCLK VDDD 0 sg13g2_tielo
