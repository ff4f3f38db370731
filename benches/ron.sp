Knisto integrator switches, on-resistance over the passed range

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* SWITCHES UNDER TEST
* Each switch carries 1 mV from a source across it, so its current gives the resistance.
vin a 0 0.8
xsw1 a b1 vdd 0 vdd 0 sw_int1
vdrop1 a b1 1m
xsw2 a b2 vdd 0 vdd 0 sw_int2
vdrop2 a b2 1m

.save v(a) i(vdrop1) i(vdrop2)

.control
dc vin 0.3 1.32 0.005
let ron_int1 = 1m / abs(i(vdrop1))
let ron_int2 = 1m / abs(i(vdrop2))
let ron_int1_max = maximum(ron_int1)
let ron_int2_max = maximum(ron_int2)
echo "ron_int1_max_ohm = $&ron_int1_max"
echo "ron_int2_max_ohm = $&ron_int2_max"
.endc

.end
