* Fingers of one device, a dummy, and two that differ
.subckt par a b
x1 a b 0 0 sg13_lv_nmos w=1u l=4u as=0.2p ad=0.4p ps=1u pd=2u
x2 a b 0 0 sg13_lv_nmos w=1u l=4u as=0.4p ad=0.2p ps=3u pd=2u
x3 a b 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2u pd=2u m=2
x4 b b b b sg13_lv_nmos w=1u l=4u
x5 b a 0 0 sg13_lv_nmos w=1u l=4u
x6 a b 0 0 sg13_lv_nmos w=2u l=4u
.ends par
