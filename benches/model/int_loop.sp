Knisto integrator loop gain, gm and P2 steps for the model

.include @HEADER@
.include @NETLIST@

* DEVICE UNDER TEST
@DUT@

* CAPACITORS AND STEP SIZE
@PARAMS@

* FIXTURE SUBCIRCUITS
@FIXTURE@

* LOOP GAIN, VOLTAGE AND CURRENT INJECTION AT THE OTA INPUTS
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

.save v(np2v) v(nn2v) v(op2v) v(on2v) v(gp2v) v(gn2v) v(vcm_d2v)
.save i(vyp2i) i(vxp2i) i(vyn2i) i(vxn2i)
.save v(sosmallp) v(sosmalln) v(somidp) v(somidn) v(solargep) v(solargen)

.control
set num_threads=1

* OPERATING POINT
option itl1=500
op
let in_cm = (v(np2v) + v(nn2v))/2
let out_cm = (v(op2v) + v(on2v))/2
let margin = 1
foreach dev xinp xinn xncp xncn
  let margin = min(margin, abs(@m.xd2v.xota.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xd2v.xota.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
end
foreach dev xtail xtailcm xsinkp xsinkn
  let margin = min(margin, abs(@m.xd2v.xota.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xd2v.xota.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
end
foreach dev xtopp xtopn xpcp xpcn
  let margin = min(margin, abs(@m.xd2v.xota.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd2v.xota.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
end
let cm_error = max(abs(in_cm - v(vcm_d2v)), abs(out_cm - v(vcm_d2v)))
let gm_ms = @m.xd2v.xota.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
echo "cm_error_v = $&cm_error"
echo "sat_margin_v = $&margin"
echo "gm_ms = $&gm_ms"

* P2 LOOP GAIN, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 10k 20g
let tv = -(v(np2v) - v(nn2v))/(v(gp2v) - v(gn2v))
let ti = -(i(vyp2i) - i(vyn2i))/(i(vxp2i) - i(vxn2i))
let tdb = db((tv*ti - 1)/(tv + ti + 2))
let loop_gain_db = tdb[0]
echo "loop_gain_10k_db = $&loop_gain_db"
meas ac unity_hz when tdb=0 fall=1

* P2 STEPS, READ 4.5, 5.5 AND 6.5 NS AFTER THE 15 NS EDGE
tran 10p 21.6n 0 10p
foreach size small mid large
  let vo = v(so{$size}p) - v(so{$size}n)
  meas tran {$size}_before find vo at=14.9n
  meas tran {$size}_t1 find vo at=19.5n
  meas tran {$size}_t2 find vo at=20.5n
  meas tran {$size}_t3 find vo at=21.5n
end
.endc
.end
