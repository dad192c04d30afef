* jujar_ref: beta-multiplier bias reference
.subckt jujar_ref vbp vbn vdd vss
* core: half-unit diodes, so a unit device on vbp or vbn carries I_u
xmp3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xmp4 vbn vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xmn1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
* K = 8 fingers of mn1: n U_T ln 8 across rdeg
xmn2 vbp vbn vr vss sg13_lv_nmos w=8u l=4u ng=8
* rdeg: rhigh, about 660 kOhm for I_u near 200 nA
xrdeg vr vss vss rhigh w=0.5u l=22u b=9
* start-up pull-up: weak stack, on only while vbn is low
xmpu1 su1 vbn vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
xmpu2 su2 vbn su1 vdd sg13_lv_pmos w=0.15u l=40u ng=1
xmpu3 su vbn su2 vdd sg13_lv_pmos w=0.15u l=40u ng=1
* live sense: copy of mn1, outpulls the stack once the loop runs
xmnsd su vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
* injector from vbp into vbn; negative V_GS once live
xmns1 vbp su vbn vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends jujar_ref
