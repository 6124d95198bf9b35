* Stand-in kit library for tests: section tt names a model file that is absent.
.lib tt
.param mc_mm_switch=0
.include continuous/present.spice
.include continuous/missing.spice
.endl tt
