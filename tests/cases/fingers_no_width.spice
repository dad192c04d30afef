* Garbled
.subckt fp a
x1 a a a a sg13_lv_nmos l=1u
.ends fp
