JUJAR model: capacitor block
.include ../../cells/jujar_caps.spice

* in driven, sum and fb held apart
vin in 0 dc 0 ac 1
vsum sum 0 dc 0
vfb fb 0 dc 0
xcaps in sum fb jujar_caps

.control
op
ac lin 1 100 100
* current into sum from in, then into fb from sum
let cin_f = abs(imag(i(vsum)))/(2*pi*100)
echo "cin_f = $&cin_f"
alter vin acmag=0
alter vsum acmag=1
ac lin 1 100 100
let cf_f = abs(imag(i(vfb)))/(2*pi*100)
echo "cf_f = $&cf_f"
.endc
.end
