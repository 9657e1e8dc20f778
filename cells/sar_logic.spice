.subckt sar_logic VDDD VSS CLK RST_N POK CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ HOLD SHORT PRESET LATCH_EN LCLK DONE

* INPUT RECEIVERS
Xsar_logic_rx_clk sar_logic_clk_a CLK VDDD VSS sg13g2_buf_1
Xsar_logic_rx_rst sar_logic_rst_a RST_N VDDD VSS sg13g2_buf_1
Xsar_logic_rx_pok sar_logic_pok_a POK VDDD VSS sg13g2_buf_1
Xsar_logic_rx_cmp sar_logic_cmp_a CMP VDDD VSS sg13g2_buf_1

* BRIDGE IN
* One threshold at half the lowest VDDD (1.08 V) and no unknown band. An X on
* clk reaches Icarus as two rising edges (0 to x, x to 1) and would step the
* state machine twice.
Asar_logic_adc [sar_logic_cmp_a sar_logic_pok_a sar_logic_rst_a sar_logic_clk_a]
+ [sar_logic_cmp_d sar_logic_pok_d sar_logic_rst_d sar_logic_clk_d] sar_logic_adc
.model sar_logic_adc adc_bridge(in_low=0.54 in_high=0.54 rise_delay=100p fall_delay=100p)

* STATE MACHINE
* d_cosim vectors are MSB first: in[3:0] = {cmp, pok, rst_n, clk} and
* out[11:0] = {done, lclk, latch_en, preset, short, hold, code[5:0]}.
Asar_logic_core [sar_logic_cmp_d sar_logic_pok_d sar_logic_rst_d sar_logic_clk_d]
+ [sar_logic_done_d sar_logic_lclk_d sar_logic_latch_d sar_logic_preset_d sar_logic_short_d
+ sar_logic_hold_d sar_logic_code5_d sar_logic_code4_d sar_logic_code3_d sar_logic_code2_d
+ sar_logic_code1_d sar_logic_code0_d] sar_logic_cosim
.model sar_logic_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sar/sar.vvp"] delay=1n)

* BRIDGE OUT
* Fixed 1.2 V high level, within 0.12 V of VDDD at every corner. It only drives
* the gates of the output buffers below.
Asar_logic_dac [sar_logic_done_d sar_logic_lclk_d sar_logic_latch_d sar_logic_preset_d
+ sar_logic_short_d sar_logic_hold_d sar_logic_code5_d sar_logic_code4_d sar_logic_code3_d
+ sar_logic_code2_d sar_logic_code1_d sar_logic_code0_d]
+ [sar_logic_done_a sar_logic_lclk_a sar_logic_latch_a sar_logic_preset_a sar_logic_short_a
+ sar_logic_hold_a sar_logic_code5_a sar_logic_code4_a sar_logic_code3_a sar_logic_code2_a
+ sar_logic_code1_a sar_logic_code0_a] sar_logic_dac
.model sar_logic_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=2n t_fall=2n)

* OUTPUT DRIVERS
Xsar_logic_tx_code0 CODE0 sar_logic_code0_a VDDD VSS sg13g2_buf_4
Xsar_logic_tx_code1 CODE1 sar_logic_code1_a VDDD VSS sg13g2_buf_4
Xsar_logic_tx_code2 CODE2 sar_logic_code2_a VDDD VSS sg13g2_buf_4
Xsar_logic_tx_code3 CODE3 sar_logic_code3_a VDDD VSS sg13g2_buf_4
Xsar_logic_tx_code4 CODE4 sar_logic_code4_a VDDD VSS sg13g2_buf_4
Xsar_logic_tx_code5 CODE5 sar_logic_code5_a VDDD VSS sg13g2_buf_4
Xsar_logic_tx_hold HOLD sar_logic_hold_a VDDD VSS sg13g2_buf_2
Xsar_logic_tx_short SHORT sar_logic_short_a VDDD VSS sg13g2_buf_2
Xsar_logic_tx_preset PRESET sar_logic_preset_a VDDD VSS sg13g2_buf_2
Xsar_logic_tx_latch LATCH_EN sar_logic_latch_a VDDD VSS sg13g2_buf_2
Xsar_logic_tx_lclk LCLK sar_logic_lclk_a VDDD VSS sg13g2_buf_2
Xsar_logic_tx_done DONE sar_logic_done_a VDDD VSS sg13g2_buf_4
.ends sar_logic
