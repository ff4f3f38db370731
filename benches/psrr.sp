Knisto OTA1 supply rejection

* The integrator switches are plain resistors at their 350 ohm budget, because the switch cells
* are designed separately. 10 Gohm across each Ci and each CMFB sense cap (the latter in series
* with the voltage that cap holds) give a DC operating point and are open at 100 kHz.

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
xctp tp 0 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xctn tn 0 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
.ends phase2


* SUPPLY RIPPLE: VCM follows the rippled supply through a divider
vsup1 vdd1_src 0 dc {vdd} ac 1
rsup1 vdd1_src vdd1 0.5
rcmh1 vdd1_src cmd1 2k
rcml1 cmd1 0 2k
rcm1 cmd1 vcm1 20
xsup gp1 gn1 gp1 gn1 c1 c1 op1 on1 vcm1 vcm1 vcm1 vdd1 phase2

* DIFFERENTIAL INPUT ON THE Cs BOTTOM PLATES
vsup2 vdd2_src 0 {vdd}
rsup2 vdd2_src vdd2 0.5
rcmh2 vdd2_src cmd2 2k
rcml2 cmd2 0 2k
rcm2 cmd2 vcm2 20
vinp inp vcm2 dc 0 ac 0.5
vinn inn vcm2 dc 0 ac 0.5 180
rinp inp bp2 100
rinn inn bn2 100
xin gp2 gn2 gp2 gn2 c2 c2 op2 on2 bp2 bn2 vcm2 vdd2 phase2

.save v(gp1) v(gn1) v(op1) v(on1) v(vcm1) v(op2) v(on2)
.control
op
let in_cm = (v(gp1) + v(gn1))/2
let out_cm = (v(op1) + v(on1))/2
let margin = 1
let margin = min(margin, abs(@m.xsup.xota1.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsup.xota1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsup.xota1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsup.xota1.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xtailcm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsup.xota1.xtailcm.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xtopp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsup.xota1.xtopp.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xtopn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsup.xota1.xtopn.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsup.xota1.xpcp.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsup.xota1.xpcn.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xncp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsup.xota1.xncp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xncn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsup.xota1.xncn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsup.xota1.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xsup.xota1.xsinkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsup.xota1.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]))
let cm_ok = abs(in_cm - v(vcm1)) lt 0.02 and abs(out_cm - v(vcm1)) lt 0.02
let op_ok = cm_ok and margin gt 0.05
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "sat_margin_v = $&margin"
set ok = $&op_ok

ac lin 1 100k 100k
let h_vdd = mag(v(op1) - v(on1))
let h_in = mag(v(op2) - v(on2))
let psrr = db(h_in/h_vdd)
set psrr_db = $&psrr

if $ok
  echo "op_ok = 1"
  echo "psrr_db = $psrr_db"
else
  echo "op_ok = 0"
end
.endc
.end
