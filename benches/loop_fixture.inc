* SUPPLY AND COMMON MODE
* Every fixture has its own supply and VCM source. The current injections return up to 1 A of AC
* through these sources, which on a shared VCM would drive the Cs plates of every other fixture.
.subckt rails vdd vcm
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 20
.ends rails

* The integrator switches are plain resistors at their 350 ohm budget, because the switch cells
* are designed separately. 10 Gohm across each Ci and each CMFB sense cap (the latter in series
* with the voltage that cap holds) give a DC operating point and are open above a few kHz.
* The including bench defines amp (the OTA), sense (the CMFB), nextstage (the hold-phase load)
* and the parameters ci_side, ci_wire, cs_side, cs_wire, ct_load and vstep.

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
xota gp gn outp outn cg vbp vbpc vbnc vbn vcmb vdd 0 amp
xcmfb outp outn cn vcm vbn 0 vdd vdd 0 vdd 0 sense
xdc outp outn cn vcm vbn cmdc
xcip1 nn outp sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xcip2 nn outp sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xcin1 np outn sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xcin2 np outn sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
ccip outp 0 {ci_wire}
ccin outn 0 {ci_wire}
rcip outp nn 10g
rcin outn np 10g
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side}
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side}
ccsp bp 0 {cs_wire}
ccsn bn 0 {cs_wire}
rtp nn tp 350
rbp bp botp 350
rtn np tn 350
rbn bn botn 350
ctp tp 0 {ct_load}
ctn tn 0 {ct_load}
.ends phase2

* HOLD PHASE: inputs see Ci only, outputs drive the next stage, refresh caps across the sense caps
.subckt phase1 gp gn np nn cg cn outp outn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota gp gn outp outn cg vbp vbpc vbnc vbn vcmb vdd 0 amp
xcmfb outp outn cn vcm vbn vdd 0 0 vdd vdd 0 sense
xdc outp outn cn vcm vbn cmdc
xcip1 nn outp sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xcip2 nn outp sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xcin1 np outn sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
xcin2 np outn sky130_fd_pr__cap_mim_m3_1 w={ci_side} l={ci_side}
ccip outp 0 {ci_wire}
ccin outn 0 {ci_wire}
rcip outp nn 10g
rcin outn np 10g
xload outp outn vcm nextstage
.ends phase1

* LOOP GAIN, VOLTAGE AND CURRENT INJECTION AT THE OTA INPUTS AND AT CMC
xd2v gp2v gn2v np2v nn2v c2v c2v op2v on2v vcm_d2v vcm_d2v vcm_d2v vdd_d2v phase2
xrd2v vdd_d2v vcm_d2v rails
vip2v gp2v np2v dc 0 ac 0.5
vin2v gn2v nn2v dc 0 ac 0.5 180
xd2i gp2i gn2i np2i nn2i c2i c2i op2i on2i vcm_d2i vcm_d2i vcm_d2i vdd_d2i phase2
xrd2i vdd_d2i vcm_d2i rails
vyp2i np2i jp2i 0
vxp2i jp2i gp2i 0
vyn2i nn2i jn2i 0
vxn2i jn2i gn2i 0
iip2i 0 jp2i dc 0 ac 0.5
iin2i 0 jn2i dc 0 ac 0.5 180
xd1v gp1v gn1v np1v nn1v c1v c1v op1v on1v vcm_d1v vdd_d1v phase1
xrd1v vdd_d1v vcm_d1v rails
vip1v gp1v np1v dc 0 ac 0.5
vin1v gn1v nn1v dc 0 ac 0.5 180
xd1i gp1i gn1i np1i nn1i c1i c1i op1i on1i vcm_d1i vdd_d1i phase1
xrd1i vdd_d1i vcm_d1i rails
vyp1i np1i jp1i 0
vxp1i jp1i gp1i 0
vyn1i nn1i jn1i 0
vxn1i jn1i gn1i 0
iip1i 0 jp1i dc 0 ac 0.5
iin1i 0 jn1i dc 0 ac 0.5 180
xc2v a2v b2v a2v b2v cg2v cn2v oc2v pc2v vcm_c2v vcm_c2v vcm_c2v vdd_c2v phase2
xrc2v vdd_c2v vcm_c2v rails
vic2v cg2v cn2v dc 0 ac 1
xc2i a2i b2i a2i b2i cg2i cn2i oc2i pc2i vcm_c2i vcm_c2i vcm_c2i vdd_c2i phase2
xrc2i vdd_c2i vcm_c2i rails
vyc2i cn2i jc2i 0
vxc2i jc2i cg2i 0
iic2i 0 jc2i dc 0 ac 1
xc1v a1v b1v a1v b1v cg1v cn1v oc1v pc1v vcm_c1v vdd_c1v phase1
xrc1v vdd_c1v vcm_c1v rails
vic1v cg1v cn1v dc 0 ac 1
xc1i a1i b1i a1i b1i cg1i cn1i oc1i pc1i vcm_c1i vdd_c1i phase1
xrc1i vdd_c1i vcm_c1i rails
vyc1i cn1i jc1i 0
vxc1i jc1i cg1i 0
iic1i 0 jc1i dc 0 ac 1

* DC TRANSFER: inverting gain of 100 around the OTA, gain read from its own input during a slow ramp
.subckt dcfix gp gn outp outn inp inn vcm vdd
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota gp gn outp outn cmc vbp vbpc vbnc vbn vcmb vdd 0 amp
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
xdcfix dgp dgn dop don dip din vcm_dcfix vdd_dcfix dcfix
xrdcfix vdd_dcfix vcm_dcfix rails
vdiff dd 0 pwl(0 0 1u -15m 61u 15m)
edp dip vcm_dcfix dd 0 0.5
edn din vcm_dcfix dd 0 -0.5

* P2 STEPS: bottom plates jump by -dV/2 at 1 ns, then by +dV at 15 ns, through the reference's 20 ohm
xssmall sgsmallp sgsmalln sgsmallp sgsmalln scsmall scsmall sosmallp sosmalln sbsmallp sbsmalln vcm_ssmall vdd_ssmall phase2
xrssmall vdd_ssmall vcm_ssmall rails
vbsmallp srsmallp vcm_ssmall pwl(0 0 1n 0 1.1n {-vstep/4} 15n {-vstep/4} 15.1n {vstep/4})
vbsmalln srsmalln vcm_ssmall pwl(0 0 1n 0 1.1n {vstep/4} 15n {vstep/4} 15.1n {-vstep/4})
rrsmallp srsmallp sbsmallp 20
rrsmalln srsmalln sbsmalln 20
xsmid sgmidp sgmidn sgmidp sgmidn scmid scmid somidp somidn sbmidp sbmidn vcm_smid vdd_smid phase2
xrsmid vdd_smid vcm_smid rails
vbmidp srmidp vcm_smid pwl(0 0 1n 0 1.1n {-vstep/2} 15n {-vstep/2} 15.1n {vstep/2})
vbmidn srmidn vcm_smid pwl(0 0 1n 0 1.1n {vstep/2} 15n {vstep/2} 15.1n {-vstep/2})
rrmidp srmidp sbmidp 20
rrmidn srmidn sbmidn 20
xslarge sglargep sglargen sglargep sglargen sclarge sclarge solargep solargen sblargep sblargen vcm_slarge vdd_slarge phase2
xrslarge vdd_slarge vcm_slarge rails
vblargep srlargep vcm_slarge pwl(0 0 1n 0 1.1n {-vstep} 15n {-vstep} 15.1n {vstep})
vblargen srlargen vcm_slarge pwl(0 0 1n 0 1.1n {vstep} 15n {vstep} 15.1n {-vstep})
rrlargep srlargep sblargep 20
rrlargen srlargen sblargen 20

* COMMON-MODE CHARGE STEP: 50 fC into both OTA inputs from 1 to 1.5 ns, through 25 fF from a 2 V ramp
xq2 qg2p qg2n qg2p qg2n qc2 qc2 qo2p qo2n vcm_q2 vcm_q2 vcm_q2 vdd_q2 phase2
xrq2 vdd_q2 vcm_q2 rails
xq1 qg1p qg1n qg1p qg1n qc1 qc1 qo1p qo1n vcm_q1 vdd_q1 phase1
xrq1 vdd_q1 vcm_q1 rails
vqinj qinj 0 pwl(0 0 1n 0 1.5n 2)                ; a 0.1 ns edge stalls the P1 fixture at ss_cold
cq2p qinj qg2p 25f
cq2n qinj qg2n 25f
cq1p qinj qg1p 25f
cq1n qinj qg1n 25f

.save v(np2v) v(nn2v) v(op2v) v(on2v) v(gp2v) v(gn2v) v(np1v) v(nn1v) v(gp1v) v(gn1v) v(c2v) v(cn2v) v(cg2v) v(cn1v) v(cg1v)
.save i(vyp2i) i(vxp2i) i(vyn2i) i(vxn2i) i(vyp1i) i(vxp1i) i(vyn1i) i(vxn1i) i(vyc2i) i(vxc2i) i(vyc1i) i(vxc1i)
.save v(dop) v(don) v(dgp) v(dgn) v(vcm_d2v)
.save v(sosmallp) v(sosmalln)
.save v(somidp) v(somidn)
.save v(solargep) v(solargen)
.save v(qo2p) v(qo2n) v(qo1p) v(qo1n)
.csparam vstep={vstep}
