# Crossings

Each block's shortest bench was run once with nominal devices (the OTA, the CMFB and
the capacitor array from their extracted layouts, the other blocks on the schematic), at
the corners where process, supply, temperature and the passives pull apart, and
held to the specification's limits. These runs are outside CI. The table is
written by crossings/report.py from the run named below.

Run: `make crossings` on commit f1839c1 with local changes, 2026-12-23.

| Block | Bench | Crossing | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|
| OTA and bias | ota_ac | ss_cold_fast_passives slow=0 | loop_gain_db | 64.8344 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_cold_fast_passives slow=1 | loop_gain_db | 73.7308 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_low_hot slow=0 | loop_gain_db | 64.937 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_low_hot slow=1 | loop_gain_db | 65.073 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_high_cold slow=0 | loop_gain_db | 69.1553 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_high_cold slow=1 | loop_gain_db | 71.1684 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_high_hot slow=0 | loop_gain_db | 66.1059 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_high_hot slow=1 | loop_gain_db | 69.8081 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=0 | loop_gain_db | 65.2523 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=1 | loop_gain_db | 64.5496 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_cold_fast_passives slow=0 | phase_margin_deg | 103.166 | at least 55 deg | met |
| OTA and bias | ota_ac | ss_cold_fast_passives slow=1 | phase_margin_deg | 95.0853 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_low_hot slow=0 | phase_margin_deg | 83.8727 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_low_hot slow=1 | phase_margin_deg | 76.8269 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_high_cold slow=0 | phase_margin_deg | 81.4331 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_high_cold slow=1 | phase_margin_deg | 77.4256 | at least 55 deg | met |
| OTA and bias | ota_ac | ss_high_hot slow=0 | phase_margin_deg | 87.5141 | at least 55 deg | met |
| OTA and bias | ota_ac | ss_high_hot slow=1 | phase_margin_deg | 81.8416 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=0 | phase_margin_deg | 81.2224 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=1 | phase_margin_deg | 72.9445 | at least 55 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=0 | phase_margin_deg | 111.223 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=0 | phase_margin_deg | 104.299 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=1 | phase_margin_deg | 111.342 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=1 | phase_margin_deg | 109.099 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=0 | phase_margin_deg | 102.255 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=0 | phase_margin_deg | 98.1578 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=1 | phase_margin_deg | 104.519 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=1 | phase_margin_deg | 102.572 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=0 | phase_margin_deg | 103.454 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=0 | phase_margin_deg | 100.141 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=1 | phase_margin_deg | 105.787 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=1 | phase_margin_deg | 104.239 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=0 | phase_margin_deg | 103.476 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=0 | phase_margin_deg | 101.232 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=1 | phase_margin_deg | 105.569 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=1 | phase_margin_deg | 104.841 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=0 | phase_margin_deg | 101.705 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=0 | phase_margin_deg | 99.5531 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=1 | phase_margin_deg | 104.359 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=1 | phase_margin_deg | 103.658 | at least 45 deg | met |
| bootstrap and residue switch | ron_sweep | ss_cold_fast_passives | ron_max_kohm | 3.13096 | at most 7 kOhm | met |
| bootstrap and residue switch | ron_sweep | ff_low_hot | ron_max_kohm | 2.73454 | at most 7 kOhm | met |
| bootstrap and residue switch | ron_sweep | ff_high_cold | ron_max_kohm | 1.5722 | at most 7 kOhm | met |
| bootstrap and residue switch | ron_sweep | ss_high_hot | ron_max_kohm | 1.82144 | at most 7 kOhm | met |
| bootstrap and residue switch | ron_sweep | ff_hot_slow_passives | ron_max_kohm | 1.88146 | at most 7 kOhm | met |
| comparators and reference ladder | comparator | ss_cold_fast_passives | threshold_error_mv | 3.368 | at most 75 mV | met |
| comparators and reference ladder | comparator | ff_low_hot | threshold_error_mv | 3.954 | at most 75 mV | met |
| comparators and reference ladder | comparator | ff_high_cold | threshold_error_mv | 6.299 | at most 75 mV | met |
| comparators and reference ladder | comparator | ss_high_hot | threshold_error_mv | 2.197 | at most 75 mV | met |
| comparators and reference ladder | comparator | ff_hot_slow_passives | threshold_error_mv | 3.954 | at most 75 mV | met |
| MDAC (switches, capacitor array, OTA) | mdac_settle | ss_cold_fast_passives | settle_error_mv | 0.003 | at most 0.6 mV | met |
| MDAC (switches, capacitor array, OTA) | mdac_settle | ff_low_hot | settle_error_mv | 0.002 | at most 0.6 mV | met |
| MDAC (switches, capacitor array, OTA) | mdac_settle | ff_high_cold | settle_error_mv | 0.0001 | at most 0.6 mV | met |
| MDAC (switches, capacitor array, OTA) | mdac_settle | ss_high_hot | settle_error_mv | 0.007 | at most 0.6 mV | met |
| MDAC (switches, capacitor array, OTA) | mdac_settle | ff_hot_slow_passives | settle_error_mv | 0.001 | at most 0.6 mV | met |
| input bootstraps and set A | sampler | ss_cold_fast_passives | sfdr_db | 76.707 | at least 62 dB | met |
| input bootstraps and set A | sampler | ff_low_hot | sfdr_db | 80.459 | at least 62 dB | met |
| input bootstraps and set A | sampler | ff_high_cold | sfdr_db | 91.09 | at least 62 dB | met |
| input bootstraps and set A | sampler | ss_high_hot | sfdr_db | 87.572 | at least 62 dB | met |
| input bootstraps and set A | sampler | ff_hot_slow_passives | sfdr_db | 98.98 | at least 62 dB | met |

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_fast_passives | ss | 1.08 V | -20 C | bcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_high_cold | ff | 1.32 V | -20 C | bcs |
| ss_high_hot | ss | 1.32 V | 85 C | wcs |
| ff_hot_slow_passives | ff | 1.32 V | 85 C | wcs |
