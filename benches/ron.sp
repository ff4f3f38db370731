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
xsw3 a b3 vdd 0 vdd 0 sw_top1
vdrop3t a b3 1m

* SUMMING-CELL PLATE SWITCH
* The four-unit plate switch of ffsum, closed by P1 with RST low, also serves the eight-unit
* plates of the second summing array, so its time constant is printed with 8 units and their wiring.
xsum 0 0 0 vdd 0 vcmr a a a a a a px pxn pap pan pbp pbn sp sn rst vdd 0 ffsum
vdrop3 a pap 1m
vcmr vcmr 0 0.9

.csparam vsupply={vdd}
.save v(a) i(vdrop1) i(vdrop2) i(vdrop3t) i(vdrop3)

.control
dc vin 0.3 1.32 0.005
let ron_int1 = 1m / abs(i(vdrop1))
let ron_int2 = 1m / abs(i(vdrop2))
let ron_int1_max = maximum(ron_int1)
let ron_int2_max = maximum(ron_int2)
* The top-plate switch of INT1 passes VCM alone.
let ron_top1 = 1m / abs(i(vdrop3t))
let middle = vsupply / 2
meas dc ron_top1_vcm_ohm find ron_top1 at=$&middle
let ron_plate = 1m / abs(i(vdrop3))
let ron_plate_max = maximum(ron_plate)
let plate8_tau_ns = ron_plate_max * (8 * 25f + 11f) * 1e9
echo "ron_int1_max_ohm = $&ron_int1_max"
echo "ron_int2_max_ohm = $&ron_int2_max"
echo "ron_plate_max_ohm = $&ron_plate_max"
echo "plate8_tau_ns = $&plate8_tau_ns"
.endc

.end
