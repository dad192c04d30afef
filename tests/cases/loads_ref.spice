* Reference with vbn first
.subckt jujar_ref vbn vbp vdd vss
.ends jujar_ref
