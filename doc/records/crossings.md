# Blocks at the crossings

Written by `make crossings` (hokan/records.py) on 2026-12-25 from commit cb67d4f, from the schematic unless a line says otherwise. Do not edit by hand.

Each bench run once at each crossing of passives against transistors (signoff/crossings.toml corners), extracted core, no mismatch.

## cross_cold

| Bench | Figures |
|---|---|
| psrr | gain_1k -79.44, psrr_1k_db 79.44, reruns 0 |
| loop | ugf_hz 1.4924e+05, phase_ugf -87.233, ugf_dac_hz 2.8018e+06, phase_ugf_dac -112.52, cload_pf 10, pm_deg 67.483, pm_main_deg 92.767, pm_dac_deg 67.483, dc_gain_db 93.103, dc_sign 1, dc_sign_dac 1, reruns 0 |
| noise | vn_uvrms 13.547, reruns 0 |
| startup | vref_v 1.2405, pokl_at 1.3553e-05, pokl_vdd_v 2.9994, vce_max_v 1.1544, reruns 0 |
| cal | done_at 3.6507e-05, done_us 36.507, offset_mv 0.019, vref_mv 1240.5, code 32, glitch_mv 1.866, reruns 0 |
| powerup | ready_us 39, vref_v 1.2405, vref_mv 1240.5, vce_max_v 1.1544, idd_ua 63.148, code 32, glitch_mv 1.8726, overshoot_mv 5.6789, cal_vdd_v 3, gate_droop_mv 1.2739, reruns 1 |
| tc | code 32, reruns 0, tc_ppm 29.017, bow_ppm 7.87, tc_ppm_no_q6 58.463, bow_ppm_no_q6 23.251, vref_m40c 1.2405, vref_0c 1.2431, vref_27c 1.2443, vref_75c 1.2457, vref_100c 1.2459, vref_125c 1.2465 |

## cross_hot

| Bench | Figures |
|---|---|
| psrr | gain_1k -75.786, psrr_1k_db 75.786, reruns 0 |
| loop | ugf_hz 89164, phase_ugf -81.09, ugf_dac_hz 1.509e+06, phase_ugf_dac -109.52, cload_pf 10, pm_deg 70.483, pm_main_deg 98.91, pm_dac_deg 70.483, dc_gain_db 90.62, dc_sign 1, dc_sign_dac 1, reruns 0 |
| noise | vn_uvrms 17.07, reruns 0 |
| startup | vref_v 1.2189, pokl_at 1.0138e-05, pokl_vdd_v 2.7411, vce_max_v 0.97859, reruns 0 |
| cal | done_at 3.6507e-05, done_us 36.507, offset_mv 0.256, vref_mv 1218.1, code 33, glitch_mv 1.692, reruns 0 |
| powerup | ready_us 35.203, vref_v 1.218, vref_mv 1218, vce_max_v 0.97856, idd_ua 144.16, code 33, glitch_mv 1.9419, overshoot_mv 8.148, cal_vdd_v 3, gate_droop_mv 1.0879, reruns 0 |
| tc | code 33, reruns 0, tc_ppm 30.075, bow_ppm 14.233, tc_ppm_no_q6 26.622, bow_ppm_no_q6 29.167, vref_m40c 1.2221, vref_0c 1.2214, vref_27c 1.2204, vref_75c 1.2178, vref_100c 1.2163, vref_125c 1.218 |

