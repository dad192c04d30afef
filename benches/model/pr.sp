JUJAR model: pseudo-resistor block
.include ../../cells/jujar_ref.spice
.include ../../cells/jujar_ota.spice
.include ../../cells/jujar_pr.spice
.include ../../cells/jujar_nwell.spice

* supply
vsup vsup_src 0 dc {vdd}
rsup vsup_src vdd 1

* OTA follower whose input is held by a pseudo-resistor, as the channel's non-inverting node
xref vbp vbn vdd 0 jujar_ref
.include ../fixtures/refsense.spice
vwin_lo win_lo 0 dc {iref_min_na}
vwin_hi win_hi 0 dc {iref_max_na}
xprn pn pb vbp vbn vdd 0 jujar_pr
vamp pn inp dc 0
vamm out inm dc 0
xota inp inm out vbp nw vdd 0 jujar_ota
xnw nw 0 jujar_nwell
* load, 1 pF at 1.5 fF/um2
xcl out 0 cap_cmim w=25.8u l=25.8u

* a copy carrying the inverting node's current, b at the mid-rail
vpb pb 0 dc {vdd/2}
xprd pa pb vbp vbn vdd 0 jujar_pr
fpa 0 pa vamm -1
iac 0 pa dc 0 ac 1

.control
let live = 0
op
let vnode_v = v(inp)
* currents out of the gates into the pseudo-resistors
let inode_a = -i(vamp)
let inm_a = -i(vamm)
let iref_na = 1e9*i(vrefsense)
let voff_mv = 1000*(v(out) - v(inp))
if abs(voff_mv) < 20
  if iref_na > v(win_lo)
    if iref_na < v(win_hi)
      let live = 1
    end
  end
end
echo "vnode_v = $&vnode_v"
echo "inode_a = $&inode_a"
echo "inm_a = $&inm_a"
echo "iref_na = $&iref_na"
echo "live = $&live"
if live < 1
  echo "dead or out of window at the op: no pseudo-resistor figures"
  quit 1
end
* incremental resistance at the inverting node's current, which sets the band's low edge
ac lin 1 1m 1m
let r_pr_ohm = real(v(pa) - v(pb))
echo "r_pr_ohm = $&r_pr_ohm"
.endc
.end
