Knisto mismatch sample of the OTA offsets and capacitor ratios for the model

.include @HEADER@
.include @NETLIST@

* FIXTURE SUBCIRCUITS
@FIXTURE@

* OTAS IN UNITY FEEDBACK
* Each output drives the opposite input, with its own bias and the CMFB in the integration phase.
.subckt follow1 inp inn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota inp inn inn inp cmc vbp vbpc vbnc vbn vcmb vdd 0 ota1
xcmfb inn inp cmc vcm vbn 0 vdd vdd 0 vdd 0 cmfb1
xdc inn inp cmc vcm vbn cmdc
.ends follow1

.subckt follow2 inp inn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota inp inn inn inp cmc vbp vbpc vbnc vbn vcmb vdd 0 ota2
xcmfb inn inp cmc vcm vbn 0 vdd vdd 0 vdd 0 cmfb2
xdc inn inp cmc vcm vbn cmdc
.ends follow2

x1 in1p in1n vcm1 vdd1 follow1
xr1 vdd1 vcm1 rails
x2 in2p in2n vcm2 vdd2 follow2
xr2 vdd2 vcm2 rails

* INTEGRATOR CAPACITORS, AS PLACED IN THE PARENTS
@CAPACITORS@

* FEEDFORWARD ARRAY, SUMMING NODES HELD AT 0 V TO READ THEIR CHARGE
xff sp sn pxp pxn pap pan pbp pbn 0 ffcap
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
let offset1 = v(in1p) - v(in1n)
let offset2 = v(in2p) - v(in2n)
let cm_error = max(abs((v(in1p) + v(in1n))/2 - v(vcm1)), abs((v(in2p) + v(in2n))/2 - v(vcm2)))
echo "offset1_v = $&offset1"
echo "offset2_v = $&offset2"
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
