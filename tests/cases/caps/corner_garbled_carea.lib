* cornerCAP.lib with a typical cap_carea that is no number
.LIB cap_typ
.param cap_carea = 1.5E-15x
.param cap_cpara  = 1.0
.ENDL cap_typ
