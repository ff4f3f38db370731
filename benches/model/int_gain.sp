Knisto integrator OTA gain against differential output for the model

.include @HEADER@
.include @NETLIST@

* DEVICE UNDER TEST
@DUT@

* FIXTURE SUBCIRCUITS
@FIXTURE@

* DC TRANSFER: inverting gain of 100 around the OTA, gain read from its own input during a slow ramp
xdcfix dgp dgn dop don dip din vcm_dcfix vdd_dcfix dcfix
xrdcfix vdd_dcfix vcm_dcfix rails
vdiff dd 0 pwl(0 0 1u -15m 61u 15m)
edp dip vcm_dcfix dd 0 0.5
edn din vcm_dcfix dd 0 -0.5

.save v(dop) v(don) v(dgp) v(dgn)

.control
set num_threads=1
option reltol=1e-6
tran 50n 61u 0 50n
let vod = v(dop) - v(don)
let gain_db = db(abs(deriv(vod)/deriv(v(dgp) - v(dgn))) + 1e-9)
set wr_singlescale
set wr_vecnames
wrdata gain.txt vod gain_db
let points = length(vod)
echo "points = $&points"
.endc
.end
