* jujar_ref: self-biased beta-multiplier bias reference with a DC-sensing start-up.
*
* Ports: vbp vbn vdd vss.
*   vbp: gate of the PMOS diode; a unit PMOS (sg13_lv_pmos w=4u l=4u ng=1, source and body at
*        vdd) with its gate on vbp carries the unit current I_u.
*   vbn: gate of the NMOS diode; a unit NMOS (sg13_lv_nmos w=2u l=4u ng=1, source and body at
*        vss) with its gate on vbn carries I_u.
*
* Core: mn1 (diode) and mn2 (K = 8 fingers of mn1's finger) run at equal currents forced by the
* PMOS mirror mp3/mp4; the rhigh resistor rdeg takes the difference of their gate-source
* voltages, so the branch current is I = n U_T ln(K) / R in weak inversion (PTAT over rhigh).
* Each core device is half a unit (half the unit's width, same L), so each branch carries
* I_u / 2 and a unit device on vbp or vbn carries I_u: own current about I_u plus the start-up's.
*
* Start-up (DC sensing, no capacitor): node su is pulled up by the weak PMOS stack mpu1..mpu3
* and pulled down by mnsd, a half-unit copy of mn1 on vbn. Dead (vbn = 0): mnsd is off, su rises
* to vdd, and mns1 (gate su) passes current from the vbp diode into the vbn diode, which lifts
* both rails of the loop out of the zero-current state. Live: mnsd sinks about I_u / 2, far more
* than the stack's pull-up, so su falls to a few tens of mV while mns1's source sits at vbn:
* mns1 is held at negative V_GS and carries leakage only. The stack's current is the start-up's
* static cost.
*
* Gate load on vbp inside the cell: mp3 + mp4 (2 x 8 um^2); on vbn: mn1 + mn2 + mnsd
* (4 + 32 + 4 um^2). Every level above adds its own unit gates.

.subckt jujar_ref vbp vbn vdd vss

* ---- core: beta multiplier ----
* mp3: PMOS diode, half a unit (w=2u, the unit's L=4u) so a unit on vbp carries twice its branch
xmp3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* mp4: mirror of mp3, same size and L, feeds the NMOS diode mn1 with the same branch current
xmp4 vbn vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* mn1: NMOS diode, half a unit (w=1u, the unit's L=4u) so a unit on vbn carries twice its branch
xmn1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
* mn2: K = 8 fingers of mn1's 1 um finger, same L: ln(8) x n U_T (about 70 mV) across rdeg
xmn2 vbp vbn vr vss sg13_lv_nmos w=8u l=4u ng=8
* rdeg: rhigh (about 1.36 kOhm/sq), 10 segments of 22 um, 0.5 um wide, about 660 kOhm:
* sets the branch current to about 100 nA at tt (I_u about 200 nA)
xrdeg vr vss vss rhigh w=0.5u l=22u b=9

* ---- start-up: DC sensing, off once the loop is live ----
* mpu1..mpu3: pull-up stack, narrowest width and 3 x 40 um of L, gate on vbn (0 V when dead, so
* it is fully on then): the start-up's static current of a few tens of nA
xmpu1 su1 vbn vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
xmpu2 su2 vbn su1 vdd sg13_lv_pmos w=0.15u l=40u ng=1
xmpu3 su vbn su2 vdd sg13_lv_pmos w=0.15u l=40u ng=1
* mnsd: live-state sense, a copy of mn1 (same w and L): sinks about I_u / 2, several times the
* stack's pull-up at every corner, so su is pulled low once the loop carries current
xmnsd su vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
* mns1: start-up injector from vbp into vbn; 0.5 um / 1 um: microamps when su is at vdd, and its
* source on vbn gives it negative V_GS (leakage only) once su is low and vbn is live
xmns1 vbp su vbn vss sg13_lv_nmos w=0.5u l=1u ng=1

* ---- wire loads (estimates, dropped once the block is drawn): the kit's cparasitic ----
* wire load: vbp route inside the cell, about 100 um of Metal2
xcw_vbp vbp vss cparasitic c=10f
* wire load: vbn route inside the cell, about 100 um of Metal2
xcw_vbn vbn vss cparasitic c=10f
* wire load: resistor head node vr, about 50 um of Metal1
xcw_vr vr vss cparasitic c=5f
.ends jujar_ref
