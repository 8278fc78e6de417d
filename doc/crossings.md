# Crossings

Each block's shortest bench was run once with nominal devices (the OTA, the CMFB and
the capacitor array from their extracted layouts, the other blocks on the schematic), at
the corners where process, supply, temperature and the passives pull apart, and
held to the specification's limits. These runs are outside CI. The table is
written by crossings/report.py from the run named below.

Run: `make crossings` on commit e8eef01, 2026-12-22.

| Block | Bench | Crossing | Figure | Value | Limit | Result |
|---|---|---|---|---|---|---|
| OTA and bias | ota_ac | ss_cold_fast_passives slow=0 | loop_gain_db | 64.8344 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_cold_fast_passives slow=1 | loop_gain_db | 73.7308 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_low_hot slow=0 | loop_gain_db | 64.9369 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_low_hot slow=1 | loop_gain_db | 65.0729 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_high_cold slow=0 | loop_gain_db | 69.1553 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_high_cold slow=1 | loop_gain_db | 71.1683 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_high_hot slow=0 | loop_gain_db | 66.1059 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_high_hot slow=1 | loop_gain_db | 69.808 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=0 | loop_gain_db | 65.2522 | at least 60 dB | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=1 | loop_gain_db | 64.5493 | at least 60 dB | met |
| OTA and bias | ota_ac | ss_cold_fast_passives slow=0 | phase_margin_deg | 103.413 | at least 55 deg | met |
| OTA and bias | ota_ac | ss_cold_fast_passives slow=1 | phase_margin_deg | 95.1708 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_low_hot slow=0 | phase_margin_deg | 83.9554 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_low_hot slow=1 | phase_margin_deg | 76.8551 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_high_cold slow=0 | phase_margin_deg | 81.4886 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_high_cold slow=1 | phase_margin_deg | 77.4459 | at least 55 deg | met |
| OTA and bias | ota_ac | ss_high_hot slow=0 | phase_margin_deg | 87.5814 | at least 55 deg | met |
| OTA and bias | ota_ac | ss_high_hot slow=1 | phase_margin_deg | 81.8653 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=0 | phase_margin_deg | 81.2645 | at least 55 deg | met |
| OTA and bias | ota_ac | ff_hot_slow_passives slow=1 | phase_margin_deg | 72.9589 | at least 55 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=0 | phase_margin_deg | 111.213 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=0 | phase_margin_deg | 104.288 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=1 | phase_margin_deg | 111.337 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_cold_fast_passives slow=1 | phase_margin_deg | 109.094 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=0 | phase_margin_deg | 102.25 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=0 | phase_margin_deg | 98.1527 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=1 | phase_margin_deg | 104.518 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_low_hot slow=1 | phase_margin_deg | 102.57 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=0 | phase_margin_deg | 103.45 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=0 | phase_margin_deg | 100.137 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=1 | phase_margin_deg | 105.786 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_high_cold slow=1 | phase_margin_deg | 104.237 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=0 | phase_margin_deg | 103.471 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=0 | phase_margin_deg | 101.226 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=1 | phase_margin_deg | 105.567 | at least 45 deg | met |
| CMFB | cmfb_ac | ss_high_hot slow=1 | phase_margin_deg | 104.839 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=0 | phase_margin_deg | 101.702 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=0 | phase_margin_deg | 99.5496 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=1 | phase_margin_deg | 104.358 | at least 45 deg | met |
| CMFB | cmfb_ac | ff_hot_slow_passives slow=1 | phase_margin_deg | 103.657 | at least 45 deg | met |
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
