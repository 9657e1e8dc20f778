# Blocks at the crossings

Written by `make crossings` (hokan/records.py) on 2026-12-25 from commit 18cc53a, from the schematic unless a line says otherwise. Do not edit by hand.

Each bench run once at each crossing of passives against transistors (signoff/crossings.toml corners), extracted core, no mismatch.

## cross_cold

| Bench | Figures |
|---|---|
| psrr | gain_1k -83.275, psrr_1k_db 83.275, reruns 0 |
| loop | ugf_hz 2.5158e+05, phase_ugf -112.41, ugf_dac_hz 2.9613e+06, phase_ugf_dac -111.2, pm_deg 67.59, pm_main_deg 67.59, pm_dac_deg 68.802, dc_gain_db 86.169, dc_sign 1, dc_sign_dac 1, reruns 1 |
| noise | vn_uvrms 29.611, reruns 0 |
| startup | vref_v 1.241, pok_vdd_v 1.5001, vce_max_v 1.1187, reruns 0 |
| cal | done_at 3.6507e-05, done_us 36.507, offset_mv 0.012, code 32, glitch_mv 0.981, reruns 0 |
| powerup | ready_us 39.507, vref_v 1.241, vref_mv 1241, vce_max_v 1.1185, idd_ua 57.569, code 32, glitch_mv 0.98318, cal_vdd_v 3, gate_droop_mv 1.1937, reruns 0 |
| tc | code 32, reruns 1, tc_ppm 32.09, bow_ppm 7.541, tc_ppm_no_q6 62.2, bow_ppm_no_q6 23.796, vref_m40c 1.2409, vref_0c 1.2436, vref_27c 1.245, vref_75c 1.2465, vref_100c 1.2469, vref_125c 1.2475 |

## cross_hot

| Bench | Figures |
|---|---|
| psrr | gain_1k -79.965, psrr_1k_db 79.965, reruns 0 |
| loop | ugf_hz 1.5566e+05, phase_ugf -101.9, ugf_dac_hz 1.5895e+06, phase_ugf_dac -108.68, pm_deg 71.315, pm_main_deg 78.101, pm_dac_deg 71.315, dc_gain_db 84.362, dc_sign 1, dc_sign_dac 1, reruns 0 |
| noise | vn_uvrms 40.88, reruns 0 |
| startup | vref_v 1.2196, pok_vdd_v 2.6469, vce_max_v 0.92526, reruns 0 |
| cal | done_at 3.6506e-05, done_us 36.506, offset_mv 0.066, code 32, glitch_mv 0.774, reruns 0 |
| powerup | ready_us 37.506, vref_v 1.2196, vref_mv 1219.6, vce_max_v 0.92521, idd_ua 139.69, code 32, glitch_mv 0.77404, cal_vdd_v 3, gate_droop_mv 0.97183, reruns 1 |
| tc | code 32, reruns 1, tc_ppm 27.535, bow_ppm 13.612, tc_ppm_no_q6 25.044, bow_ppm_no_q6 29.149, vref_m40c 1.2231, vref_0c 1.2225, vref_27c 1.2217, vref_75c 1.2192, vref_100c 1.2178, vref_125c 1.2196 |

