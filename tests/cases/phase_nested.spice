* Two-level cell with a local parameter
.subckt inner p q
.param rval=2k
r1 p mid {rval}
xm mid q 0 0 sg13_lv_nmos w=rval l=1u
.ends inner
.subckt outer a b
xi a b inner
c1 b 0 1p
xj b a inner
.ends outer
