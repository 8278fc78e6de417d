* capacitor corners in the kit's layout, for the model parameter tests
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0

.include model_capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1

.include model_capacitors_mod.lib
.ENDL cap_wcs

.LIB cap_broken
.param cap_cpara  = 1.0
.include model_capacitors_mod.lib
.ENDL cap_broken
