.control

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
let gm = @m.xd2v.xota.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let cm_ok = abs(in_cm - v(vcm_d2v)) lt 0.02 and abs(out_cm - v(vcm_d2v)) lt 0.02
let op_ok = cm_ok and margin gt 0.05
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "sat_margin_v = $&margin"
set ok = $&op_ok
set gm_ms = $&gm

* LOOP GAINS, T = (Tv Ti - 1)/(Tv + Ti + 2)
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

* MARGIN AT THE FIRST 0 DB CROSSING
* cph may start a turn away from the principal branch, so each margin is folded into -180 to 180 degrees.
foreach loop d2 d1 c2 c1
  let mag = db(t_$loop)
  let ph = 180/pi*cph(t_$loop)
  let pmv = 0
  let fv = 0
  let k = 0
  let n = length(mag) - 1
  while k lt n
    if mag[k] ge 0 and mag[k+1] lt 0 and fv eq 0
      let x = mag[k]/(mag[k] - mag[k+1])
      let fv = real(frequency[k] + x*(frequency[k+1] - frequency[k]))
      let pmv = 180 + ph[k] + x*(ph[k+1] - ph[k])
    end
    let k = k + 1
  end
  let pmv = pmv - 360*floor((pmv + 180)/360)
  let dcv = mag[0]
  echo "loop $loop: pm $&pmv deg at $&fv Hz, dc $&dcv dB"
  let pm_$loop = pmv
  let f_$loop = fv
end
let cm_gain_p2 = db(t_c2)
let cm_gain_p1 = db(t_c1)
meas ac cm_gain_p2_db find cm_gain_p2 at=100k
meas ac cm_gain_p1_db find cm_gain_p1 at=100k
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
let vo_mid = v(somidp) - v(somidn)
let vo_large = v(solargep) - v(solargen)
meas tran pre_small find vo_small at=14.9n
meas tran end_small find vo_small at=21.5n
meas tran pre_mid find vo_mid at=14.9n
meas tran end_mid find vo_mid at=21.5n
meas tran pre_large find vo_large at=14.9n
meas tran end_large find vo_large at=21.5n
* The ideal steps follow the fixture's own Cs/Ci, so a stage of any gain reads its settling error.
let step_gain = @c.xssmall.xcsp.c1[capacitance]/(@c.xssmall.xcip1.c1[capacitance] + @c.xssmall.xcip2.c1[capacitance])
let ideal_small = step_gain*vstep
let ideal_mid = 2*step_gain*vstep
let ideal_large = 4*step_gain*vstep
let err_small = 100*abs(end_small - pre_small + ideal_small)/ideal_small
let err_mid = 100*abs(end_mid - pre_mid + ideal_mid)/ideal_mid
let err_large = 100*abs(end_large - pre_large + ideal_large)/ideal_large
set step_err_small_pct = $&err_small
set step_err_mid_pct = $&err_mid
set step_err_large_pct = $&err_large

* COMMON-MODE CHARGE STEP, ERROR AT 14.9 NS AND LAST EXCURSION BEYOND 1 MV OF IT, FROM 1 NS
foreach phase 2 1
  let cm_q = 1e3*(v(qo{$phase}p) + v(qo{$phase}n))/2
  meas tran cmq{$phase}_ref find cm_q at=0.9n
  meas tran cmq{$phase}_end find cm_q at=14.9n
  let cm_dev = abs(cm_q - cmq{$phase}_end)
  meas tran cmq{$phase}_peak max cm_dev from=1n to=14.9n
  meas tran cmq{$phase}_last when cm_dev=1 cross=last from=1n to=14.9n
  let cm_err_p{$phase} = cmq{$phase}_end - cmq{$phase}_ref
  let cm_settle_p{$phase} = 1e9*(cmq{$phase}_last - 1n)
end
set cm_step_err_p2_mv = $&cm_err_p2
set cm_step_err_p1_mv = $&cm_err_p1
set cm_settle_p2_ns = $&cm_settle_p2
set cm_settle_p1_ns = $&cm_settle_p1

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
* The swing is the smallest output magnitude at which the gain has fallen 6 dB. At ff_cold the gain
* of ota3 stays near the 6 dB line up to the clip and crosses it back and forth, where a crossing
* count can miss. The ramp's ends bound the figure where the gain never falls.
let k = 0
while time[k] lt 1.2u
  let k = k + 1
end
let kend = length(gdb) - 1
let below = gdb lt g6
let outside = abs(vod) + 10*(1 - below)
let swing = min(vecmin(outside[k,kend]), min(abs(vod[k]), abs(vod[kend])))
meas tran g09p find gdb when vod=0.9 cross=1 from=1.2u
meas tran g09n find gdb when vod=-0.9 cross=1 from=1.2u
let g09 = min(g09p, g09n)
set gain_0v9_db = $&g09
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
  echo "gain_0v9_db = $gain_0v9_db"
  echo "cm_step_err_p2_mv = $cm_step_err_p2_mv"
  echo "cm_step_err_p1_mv = $cm_step_err_p1_mv"
  echo "cm_settle_p2_ns = $cm_settle_p2_ns"
  echo "cm_settle_p1_ns = $cm_settle_p1_ns"
else
  echo "op_ok = 0"
end
.endc
