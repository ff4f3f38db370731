Knisto mismatch sample of the second stage's OTA offsets, capacitor ratios and array weights for the model

.include @HEADER@
.include @NETLIST@

* SECOND-STAGE OTA AND CMFB, EACH ON ITS OWN BIAS2 AS IN THE LOOP BENCHES
@DUT@

* FIXTURE SUBCIRCUITS
@FIXTURE@

* OTAS IN UNITY FEEDBACK
* Each output drives the opposite input, with the CMFB in the integration phase. The first
* stage's bias gives the sense caps' DC source its reference, as in the loop fixture.
.subckt follow inp inn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota inp inn inn inp cmc vbp vbpc vbnc vbn vcmb vdd 0 amp
xcmfb inn inp cmc vcm vbn 0 vdd vdd 0 vdd 0 sense
xdc inn inp cmc vcm vbn cmdc
.ends follow

x3 in3p in3n vcm3 vdd3 follow
xr3 vdd3 vcm3 rails
x4 in4p in4n vcm4 vdd4 follow
xr4 vdd4 vcm4 rails

* INTEGRATOR CAPACITORS, AS PLACED IN THE PARENTS
@CAPACITORS@

* SECOND SUMMING ARRAY, SUMMING NODES HELD AT 0 V TO READ THEIR CHARGE
xff sp sn pxp pxn pap pan pbp pbn 0 ffcap2
vsp sp 0 0
vsn sn 0 0
vxp pxp 0 dc 0 ac 0
vxn pxn 0 dc 0 ac 0 180
vap pap 0 dc 0 ac 0
van pan 0 dc 0 ac 0 180
vbp pbp 0 dc 0 ac 0
vbn pbn 0 dc 0 ac 0 180

.control
set num_threads=1

* OFFSETS
option itl1=500
op
let offset3 = v(in3p) - v(in3n)
let offset4 = v(in4p) - v(in4n)
let cm_error = max(abs((v(in3p) + v(in3n))/2 - v(vcm3)), abs((v(in4p) + v(in4n))/2 - v(vcm4)))
echo "offset3_v = $&offset3"
echo "offset4_v = $&offset4"
echo "cm_error_v = $&cm_error"

* CAPACITORS
@READOUT@

* ARRAY WEIGHTS, ONE DIFFERENTIAL INPUT AT A TIME
foreach input x a b
  alter @v{$input}p[acmag]=0.5
  alter @v{$input}n[acmag]=0.5
  ac lin 1 1meg 1meg
  let weight = imag(i(vsp) - i(vsn))/(2*pi*1e6)
  echo "weight_$input = $&weight"
  alter @v{$input}p[acmag]=0
  alter @v{$input}n[acmag]=0
end
.endc
.end
