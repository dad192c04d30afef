* Multiplied
.subckt fp a b
x1 a b a a sg13_lv_nmos w=1u l=1u m=2
.ends fp
