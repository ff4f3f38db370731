Knisto bias2 start-up

* SUPPLY, COMMON MODE AND FIRST-STAGE REFERENCE
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vbranch vdd vdd_bias2 0
vamps vdd vdd_amps 0
vcm vcm 0 {vdd/2}
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp1 vbpc1 vbnc1 vbn1 vcmb1 vdd 0 bias

* ENABLE
ven en2 0 pwl(0 0 100n 0 100.1n {vdd})

* BRANCH AND ITS LOADS
* Both second-stage OTAs, each at unity gain with an ideal common-mode loop of 10 ns, so their
* gates load the lines in their own operating regions.
xbias2 ibias en2 vbp vbpc vbnc vbn vcmb vdd_bias2 0 bias2
.subckt follower vbp vbpc vbnc vbn vcmb vcm vdd
xota outn outp outp outn cmc vbp vbpc vbnc vbn vcmb vdd 0 ota3
ecm1 cmd cm1 outp 0 0.5
ecm2 cm1 cm2 outn 0 0.5
ecm3 cm2 0 vbn vcm 1
rcm cmd cmc 100k
ccm cmc 0 0.1p
.ends follower
xload3 vbp vbpc vbnc vbn vcmb vcm vdd_amps follower
xload4 vbp vbpc vbnc vbn vcmb vcm vdd_amps follower

.csparam supply={vdd}
.save v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcmb) i(vbranch) i(vamps)

.control
tran 0.1n 1.1u 0 0.5n

* CURRENTS OFF AND ON
meas tran branch_off find i(vbranch) at=90n
meas tran branch_on find i(vbranch) at=1.09u
meas tran amps_on find i(vamps) at=1.09u
let off_ua = 1e6*branch_off
let branch_uw = 1e6*branch_on*supply
let amps_uw = 1e6*amps_on*supply
echo "branch_off_ua = $&off_ua"
echo "branch_uw = $&branch_uw"
echo "amps_uw = $&amps_uw"

* SETTLING OF EACH LINE TO 1 MV OF ITS FINAL VALUE, FROM EN2 RISING
foreach line vbp vbpc vbnc vbn vcmb
  meas tran {$line}_final find v({$line}) at=1.09u
  let deviation = 1e3*abs(v({$line}) - {$line}_final)
  meas tran {$line}_last when deviation=1 cross=last from=100n to=1.09u
  let settle = 1e9*({$line}_last - 100n)
  echo "{$line}_settle_ns = $&settle"
end
.endc
.end
