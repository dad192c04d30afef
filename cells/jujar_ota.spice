* jujar_ota: two-stage Miller OTA
.subckt jujar_ota inp inm out vbp nw vdd vss
* tail: 5 units; gm1 against Cc sets the channel's bandwidth
xtail nw vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=5
* input pair in its own well on the tail: 400 um2 each for flicker noise
xp1 o1 g1 nw nw sg13_lv_pmos w=200u l=2u ng=20
xp2 d1 g2 nw nw sg13_lv_pmos w=200u l=2u ng=20
* gate resistors: a pole with the gate load above the loop band
xrg1 inp g1 vss rppd w=0.5u l=12u b=3
xrg2 inm g2 vss rppd w=0.5u l=12u b=3
* gate-to-tail capacitors: the tail follows the gates at RF
xcx1 nw g1 cap_cmim w=74u l=74u
xcx2 nw g2 cap_cmim w=74u l=74u
* mirror: long L for flicker noise, W/L for moderate inversion at hot ff
xn1 d1 d1 vss vss sg13_lv_nmos w=7u l=32u ng=7
xn2 o1 d1 vss vss sg13_lv_nmos w=7u l=32u ng=7
* output device: short L for gm2 per unit of gate load
xn3 out o1 vss vss sg13_lv_nmos w=1.6u l=1u ng=2
* output load: 8 units, the second stage's bias
xpl out vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
* Miller capacitor: about 6 pF, with gm1 the follower's unity-gain frequency
xcc out xz cap_cmim w=64u l=64u
* nulling resistor: several 1/gm2, zero in the left half-plane; rhigh, so Rz gm2 tracks the reference
xrz xz o1 vss rhigh w=0.5u l=48u
.ends jujar_ota
