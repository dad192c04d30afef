* jujar_buf: five-transistor unity-gain buffer
.subckt jujar_buf in out vbn vdd vss
* input pair: weak inversion for low V_GS at the cold tail; long L for low DIBL
xmn1 d1 in tail vss sg13_lv_nmos w=20u l=4u ng=4
xmn2 out out tail vss sg13_lv_nmos w=20u l=4u ng=4
* mirror: large V_SG puts d1 near out, so the pair's drains match
xmp3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmp4 out d1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1
* tail: two units of vbn
xmn5 tail vbn vss vss sg13_lv_nmos w=4u l=4u ng=2
* wire load: mirror node
xcw_d1 d1 vss cparasitic c=5f
* wire load: tail node
xcw_tail tail vss cparasitic c=3f
.ends jujar_buf
