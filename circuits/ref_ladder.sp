* reference ladder, comparator thresholds and output common-mode target
.subckt ref_ladder vrefp vrefn vth_hi vcm vth_lo vss

* eight equal segments, 75 mV each
* 77 squares of 2 um rppd is about 10 kOhm, so the ladder draws 7.5 uA from Vref
XR1 vrefp tap_825 vss rppd w=2u l=77u
XR2 tap_825 tap_750 vss rppd w=2u l=77u
XR3 tap_750 vth_hi vss rppd w=2u l=77u
XR4 vth_hi vcm vss rppd w=2u l=77u
XR5 vcm vth_lo vss rppd w=2u l=77u
XR6 vth_lo tap_450 vss rppd w=2u l=77u
XR7 tap_450 tap_375 vss rppd w=2u l=77u
XR8 tap_375 vrefn vss rppd w=2u l=77u

* tap decoupling
* about 2 pF on each threshold tap, 40 ns with the 19 kOhm of the ladder
XC_hi vth_hi vss cap_cmim w=36u l=36u
XC_lo vth_lo vss cap_cmim w=36u l=36u
* about 4 pF on vcm because the CMFB takes its charge from it every slot
XC_cm vcm vss cap_cmim w=51u l=51u

* wire loads
XW_hi vth_hi vss cparasitic c=10f
XW_cm vcm vss cparasitic c=20f
XW_lo vth_lo vss cparasitic c=10f
XW_825 tap_825 vss cparasitic c=2f
XW_750 tap_750 vss cparasitic c=2f
XW_450 tap_450 vss cparasitic c=2f
XW_375 tap_375 vss cparasitic c=2f
.ends ref_ladder
