* ----------------------------------------------------------------------
* library.spice    Made-up model library of the device-model cases
* ----------------------------------------------------------------------
* Sections named like the kit's, with includes that are never opened:
* the reader copies their paths and follows none.

.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.endl tt_mm

.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
+ mismatch_factor=1

* Include the model files
.include continuous/parameters_fet_tt.spice
.include "/elsewhere/models_global.spice"
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt

.lib option
.param MC_MM_SWITCH=0
.option scale=1.0u
.include continuous/models_fet.spice
.endl option

.lib nofet
.param MC_MM_SWITCH=0
.include continuous/models_bjt.spice
.endl nofet

.lib open
.param MC_MM_SWITCH=0
.include continuous/models_bjt.spice
