* stand-in for the kit's cornerCAP.lib: two plain sections and a statistical one
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1
.ENDL cap_wcs

.LIB cap_typ_stat
.param cap_carea_norm = 1.5E-15
.ENDL cap_typ_stat
