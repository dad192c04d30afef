* Fingers of a pair, a mirror and odd ones out
.subckt fp a b g d vss
x1 d g a a sg13_lv_pmos w=10u l=2u as=1p ad=3p ps=1u pd=3u pre_layout=0
x2 a g d a sg13_lv_pmos w=10u l=2u as=2p ad=4p ps=2u pd=4u pre_layout=0
x3 d g a a sg13_lv_pmos w=20u l=2u ng=2 as=5p ad=6p ps=5u pd=6u pre_layout=0
x4 d g a a sg13_lv_pmos w=10u l=4u pre_layout=0
x5 b g a a sg13_lv_pmos w=10u l=2u pre_layout=0
c1 d vss 1f
x6 d vss cap_cmim w=10u l=10u
.ends fp
