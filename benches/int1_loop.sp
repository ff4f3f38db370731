Knisto INT1 loop

* SUPPLY, BIAS AND REFERENCES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 20

* The integrator switches are plain resistors at their 350 ohm budget, because the switch cells
* are designed separately. 10 Gohm across each Ci and each CMFB sense cap (the latter in series
* with the voltage that cap holds) give a DC operating point and are open above a few kHz.

.subckt cmdc outp outn cmc vcm vcmb r=10g
ep outp hp vcm vcmb 1
rp hp cmc {r}
en outn hn vcm vcmb 1
rn hn cmc {r}
.ends cmdc

* INTEGRATION PHASE: Cs through two switches to the reference side, Ci in feedback
.subckt phase2 gp gn np nn cg cn outp outn botp botn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota1 gp gn outp outn cg vbp vbpc vbnc vbn vcmb vdd 0 ota1
xcmfb1 outp outn cn vcm vbn 0 vdd vdd 0 vdd 0 cmfb1
xdc outp outn cn vcm vbn cmdc
xcip1 nn outp sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcip2 nn outp sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcin1 np outn sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcin2 np outn sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
ccip outp 0 30f
ccin outn 0 30f
rcip outp nn 10g
rcin outn np 10g
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
ccsp bp 0 15f
ccsn bn 0 15f
rtp nn tp 350
rbp bp botp 350
rtn np tn 350
rbn bn botn 350
ctp tp 0 2f
ctn tn 0 2f
.ends phase2

* HOLD PHASE: inputs see Ci only, outputs drive the next stage, refresh caps across the sense caps
.subckt phase1 gp gn np nn cg cn outp outn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota1 gp gn outp outn cg vbp vbpc vbnc vbn vcmb vdd 0 ota1
xcmfb1 outp outn cn vcm vbn vdd 0 0 vdd vdd 0 cmfb1
xdc outp outn cn vcm vbn cmdc
xcip1 nn outp sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcip2 nn outp sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcin1 np outn sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xcin2 np outn sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
ccip outp 0 30f
ccin outn 0 30f
rcip outp nn 10g
rcin outn np 10g
* next stage: Cs2 through its two switches, summing-network I1 plates
xcs2p c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
cc2bp c2bp 0 7.5f
rs2bp outp c2bp 350
rs2tp c2tp vcm 350
xcs2n c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
cc2bn c2bn 0 7.5f
rs2bn outn c2bn 350
rs2tn c2tn vcm 350
rffp outp ffp 350
xff0p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff1p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff2p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff3p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
cffp ffp 0 3f
rffn outn ffn 350
xff0n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff1n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff2n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff3n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
cffn ffn 0 3f
.ends phase1

* LOOP GAIN, VOLTAGE AND CURRENT INJECTION AT THE OTA INPUTS AND AT CMC
xd2v gp2v gn2v np2v nn2v c2v c2v op2v on2v vcm vcm vcm vdd phase2
vip2v gp2v np2v dc 0 ac 0.5
vin2v gn2v nn2v dc 0 ac 0.5 180
xd2i gp2i gn2i np2i nn2i c2i c2i op2i on2i vcm vcm vcm vdd phase2
vyp2i np2i jp2i 0
vxp2i jp2i gp2i 0
vyn2i nn2i jn2i 0
vxn2i jn2i gn2i 0
iip2i 0 jp2i dc 0 ac 0.5
iin2i 0 jn2i dc 0 ac 0.5 180
xd1v gp1v gn1v np1v nn1v c1v c1v op1v on1v vcm vdd phase1
vip1v gp1v np1v dc 0 ac 0.5
vin1v gn1v nn1v dc 0 ac 0.5 180
xd1i gp1i gn1i np1i nn1i c1i c1i op1i on1i vcm vdd phase1
vyp1i np1i jp1i 0
vxp1i jp1i gp1i 0
vyn1i nn1i jn1i 0
vxn1i jn1i gn1i 0
iip1i 0 jp1i dc 0 ac 0.5
iin1i 0 jn1i dc 0 ac 0.5 180
xc2v a2v b2v a2v b2v cg2v cn2v oc2v pc2v vcm vcm vcm vdd phase2
vic2v cg2v cn2v dc 0 ac 1
xc2i a2i b2i a2i b2i cg2i cn2i oc2i pc2i vcm vcm vcm vdd phase2
vyc2i cn2i jc2i 0
vxc2i jc2i cg2i 0
iic2i 0 jc2i dc 0 ac 1
xc1v a1v b1v a1v b1v cg1v cn1v oc1v pc1v vcm vdd phase1
vic1v cg1v cn1v dc 0 ac 1
xc1i a1i b1i a1i b1i cg1i cn1i oc1i pc1i vcm vdd phase1
vyc1i cn1i jc1i 0
vxc1i jc1i cg1i 0
iic1i 0 jc1i dc 0 ac 1

* DC TRANSFER: inverting gain of 100 around the OTA, gain read from its own input during a slow ramp
.subckt dcfix gp gn outp outn inp inn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota1 gp gn outp outn cmc vbp vbpc vbnc vbn vcmb vdd 0 ota1
ecm1 cmd cm1 outp 0 0.5
ecm2 cm1 cm2 outn 0 0.5
ecm3 cm2 0 vbn vcm 1
rcm cmd cmc 100k
ccm cmc 0 10p                  ; dominant pole, so the ideal common-mode loop of the fixture cannot ring
r1p inp gn 1meg
r2p outp gn 100meg
r1n inn gp 1meg
r2n outn gp 100meg
.ends dcfix
xdcfix dgp dgn dop don dip din vcm vdd dcfix
vdiff dd 0 pwl(0 0 1u -15m 61u 15m)
edp dip vcm dd 0 0.5
edn din vcm dd 0 -0.5

* P2 STEPS: bottom plates jump by -dV/2 at 1 ns, then by +dV at 15 ns, through the reference's 20 ohm
xssmall sgsmallp sgsmalln sgsmallp sgsmalln scsmall scsmall sosmallp sosmalln sbsmallp sbsmalln vcm vdd phase2
vbsmallp srsmallp vcm pwl(0 0 1n 0 1.1n -0.125 15n -0.125 15.1n 0.125)
vbsmalln srsmalln vcm pwl(0 0 1n 0 1.1n 0.125 15n 0.125 15.1n -0.125)
rrsmallp srsmallp sbsmallp 20
rrsmalln srsmalln sbsmalln 20
xsmid sgmidp sgmidn sgmidp sgmidn scmid scmid somidp somidn sbmidp sbmidn vcm vdd phase2
vbmidp srmidp vcm pwl(0 0 1n 0 1.1n -0.25 15n -0.25 15.1n 0.25)
vbmidn srmidn vcm pwl(0 0 1n 0 1.1n 0.25 15n 0.25 15.1n -0.25)
rrmidp srmidp sbmidp 20
rrmidn srmidn sbmidn 20
xslarge sglargep sglargen sglargep sglargen sclarge sclarge solargep solargen sblargep sblargen vcm vdd phase2
vblargep srlargep vcm pwl(0 0 1n 0 1.1n -0.5 15n -0.5 15.1n 0.5)
vblargen srlargen vcm pwl(0 0 1n 0 1.1n 0.5 15n 0.5 15.1n -0.5)
rrlargep srlargep sblargep 20
rrlargen srlargen sblargen 20

.save v(np2v) v(nn2v) v(op2v) v(on2v) v(gp2v) v(gn2v) v(np1v) v(nn1v) v(gp1v) v(gn1v) v(c2v) v(cn2v) v(cg2v) v(cn1v) v(cg1v)
.save i(vyp2i) i(vxp2i) i(vyn2i) i(vxn2i) i(vyp1i) i(vxp1i) i(vyn1i) i(vxn1i) i(vyc2i) i(vxc2i) i(vyc1i) i(vxc1i)
.save v(dop) v(don) v(dgp) v(dgn) v(vcm)
.save v(sosmallp) v(sosmalln)
.save v(somidp) v(somidn)
.save v(solargep) v(solargen)
.control

* OPERATING POINT
option itl1=500
op
let in_cm = (v(np2v) + v(nn2v))/2
let out_cm = (v(op2v) + v(on2v))/2
let margin = 1
let margin = min(margin, abs(@m.xd2v.xota1.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xd2v.xota1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xd2v.xota1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xd2v.xota1.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xtailcm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xd2v.xota1.xtailcm.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xtopp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd2v.xota1.xtopp.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xtopn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd2v.xota1.xtopn.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd2v.xota1.xpcp.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd2v.xota1.xpcn.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xncp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xd2v.xota1.xncp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xncn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xd2v.xota1.xncn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xd2v.xota1.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xd2v.xota1.xsinkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xd2v.xota1.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]))
let gm = @m.xd2v.xota1.xinp.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let cm_ok = abs(in_cm - v(vcm)) lt 0.02 and abs(out_cm - v(vcm)) lt 0.02
let op_ok = cm_ok and margin gt 0.05
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "sat_margin_v = $&margin"
set ok = $&op_ok
set gm_ms = $&gm

* LOOP GAINS, T = (Tv Ti - 1)/(Tv + Ti + 2)
* cph may start a turn away from the principal branch, so each margin is folded into -180 to 180 degrees.
ac dec 40 10k 20g
let tv = -(v(np2v) - v(nn2v))/(v(gp2v) - v(gn2v))
let ti = -(i(vyp2i) - i(vyn2i))/(i(vxp2i) - i(vxn2i))
let t_d2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(v(np1v) - v(nn1v))/(v(gp1v) - v(gn1v))
let ti = -(i(vyp1i) - i(vyn1i))/(i(vxp1i) - i(vxn1i))
let t_d1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(cn2v)/v(cg2v)
let ti = -i(vyc2i)/i(vxc2i)
let t_c2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(cn1v)/v(cg1v)
let ti = -i(vyc1i)/i(vxc1i)
let t_c1 = (tv*ti - 1)/(tv + ti + 2)
let mag_d2 = db(t_d2)
let ph_d2 = 180/pi*cph(t_d2)
let pm_d2 = 0
let f_d2 = 0
let k = 0
let n = length(mag_d2) - 1
while k lt n
  if mag_d2[k] ge 0 and mag_d2[k+1] lt 0 and f_d2 eq 0
    let x = mag_d2[k]/(mag_d2[k] - mag_d2[k+1])
    let f_d2 = real(frequency[k] + x*(frequency[k+1] - frequency[k]))
    let pm_d2 = 180 + ph_d2[k] + x*(ph_d2[k+1] - ph_d2[k])
  end
  let k = k + 1
end
let pm_d2 = pm_d2 - 360*floor((pm_d2 + 180)/360)
let dc_d2 = mag_d2[0]
echo "loop d2: pm $&pm_d2 deg at $&f_d2 Hz, dc $&dc_d2 dB"
let mag_d1 = db(t_d1)
let ph_d1 = 180/pi*cph(t_d1)
let pm_d1 = 0
let f_d1 = 0
let k = 0
let n = length(mag_d1) - 1
while k lt n
  if mag_d1[k] ge 0 and mag_d1[k+1] lt 0 and f_d1 eq 0
    let x = mag_d1[k]/(mag_d1[k] - mag_d1[k+1])
    let f_d1 = real(frequency[k] + x*(frequency[k+1] - frequency[k]))
    let pm_d1 = 180 + ph_d1[k] + x*(ph_d1[k+1] - ph_d1[k])
  end
  let k = k + 1
end
let pm_d1 = pm_d1 - 360*floor((pm_d1 + 180)/360)
let dc_d1 = mag_d1[0]
echo "loop d1: pm $&pm_d1 deg at $&f_d1 Hz, dc $&dc_d1 dB"
let mag_c2 = db(t_c2)
let ph_c2 = 180/pi*cph(t_c2)
let pm_c2 = 0
let f_c2 = 0
let k = 0
let n = length(mag_c2) - 1
while k lt n
  if mag_c2[k] ge 0 and mag_c2[k+1] lt 0 and f_c2 eq 0
    let x = mag_c2[k]/(mag_c2[k] - mag_c2[k+1])
    let f_c2 = real(frequency[k] + x*(frequency[k+1] - frequency[k]))
    let pm_c2 = 180 + ph_c2[k] + x*(ph_c2[k+1] - ph_c2[k])
  end
  let k = k + 1
end
let pm_c2 = pm_c2 - 360*floor((pm_c2 + 180)/360)
let dc_c2 = mag_c2[0]
echo "loop c2: pm $&pm_c2 deg at $&f_c2 Hz, dc $&dc_c2 dB"
let mag_c1 = db(t_c1)
let ph_c1 = 180/pi*cph(t_c1)
let pm_c1 = 0
let f_c1 = 0
let k = 0
let n = length(mag_c1) - 1
while k lt n
  if mag_c1[k] ge 0 and mag_c1[k+1] lt 0 and f_c1 eq 0
    let x = mag_c1[k]/(mag_c1[k] - mag_c1[k+1])
    let f_c1 = real(frequency[k] + x*(frequency[k+1] - frequency[k]))
    let pm_c1 = 180 + ph_c1[k] + x*(ph_c1[k+1] - ph_c1[k])
  end
  let k = k + 1
end
let pm_c1 = pm_c1 - 360*floor((pm_c1 + 180)/360)
let dc_c1 = mag_c1[0]
echo "loop c1: pm $&pm_c1 deg at $&f_c1 Hz, dc $&dc_c1 dB"
let pm = min(pm_d2, pm_d1)
let cm_pm = min(pm_c2, pm_c1)
let loops_ok = f_d2 gt 0 and f_d1 gt 0
let cm_loops_ok = f_c2 gt 0 and f_c1 gt 0
set pm_deg = $&pm
set cm_pm_deg = $&cm_pm
set loops_ok = $&loops_ok
set cm_loops_ok = $&cm_loops_ok

* P2 STEP ERROR 6.5 NS AFTER THE STEP
tran 10p 21.6n 0 10p
let vo_small = v(sosmallp) - v(sosmalln)
meas tran pre_small find vo_small at=14.9n
meas tran end_small find vo_small at=21.5n
let err_small = 100*abs(end_small - pre_small + 0.25)/0.25
set step_err_small_pct = $&err_small
let vo_mid = v(somidp) - v(somidn)
meas tran pre_mid find vo_mid at=14.9n
meas tran end_mid find vo_mid at=21.5n
let err_mid = 100*abs(end_mid - pre_mid + 0.5)/0.5
set step_err_mid_pct = $&err_mid
let vo_large = v(solargep) - v(solargen)
meas tran pre_large find vo_large at=14.9n
meas tran end_large find vo_large at=21.5n
let err_large = 100*abs(end_large - pre_large + 1)/1
set step_err_large_pct = $&err_large
* DC GAIN AND LINEAR SWING
* A transient ramp stands in for a .dc sweep, which restarts every point from scratch in this
* compatibility mode. The Miller current of the ramp only offsets the input, so the slope holds.
option reltol=1e-6
tran 50n 61u 0 50n
let vod = v(dop) - v(don)
let gain = deriv(vod)/deriv(v(dgp) - v(dgn))
let gdb = db(abs(gain) + 1e-9)
meas tran g0 find gdb when vod=0 cross=1 from=1.2u
let g6 = g0 - 6.02
meas tran vlow find vod when gdb=$&g6 rise=1 from=1.2u
meas tran vhigh find vod when gdb=$&g6 fall=last from=1.2u
let swing = min(abs(vhigh), abs(vlow))
set dc_gain_db = $&g0
set linear_swing_v = $&swing


* FIGURES ONLY WITH A SOUND OPERATING POINT
if $ok
  echo "op_ok = 1"
  echo "gm_ms = $gm_ms"
  if $loops_ok
    echo "pm_deg = $pm_deg"
  end
  if $cm_loops_ok
    echo "cm_pm_deg = $cm_pm_deg"
  end
  echo "dc_gain_db = $dc_gain_db"
  echo "linear_swing_v = $linear_swing_v"
  echo "step_err_small_pct = $step_err_small_pct"
  echo "step_err_mid_pct = $step_err_mid_pct"
  echo "step_err_large_pct = $step_err_large_pct"
else
  echo "op_ok = 0"
end
.endc
.end
