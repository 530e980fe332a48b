* cornerCAP.lib with cap_carea taken out of the typical section
.LIB cap_typ
.param cap_cpara  = 1.0

.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.param cap_cpara  = 0.9
.ENDL cap_bcs
