Knisto clock generator with its switch loads

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vcommon vcm_source 0 {vdd/2}
rcommon vcm_source vcm 20

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
rclock clk_source clk 50

* REFERENCES AND SUMMING INPUT
* X alternates in sign every cycle, so ENP and ENN both toggle.
vrefp refp_source 0 {vdd/2+0.5}
rrefp refp_source refp 20
vrefn refn_source 0 {vdd/2-0.5}
rrefn refn_source refn 20
vxp xp_source vcm pulse(-0.05 0.05 1n 100p 100p 15.525n 31.25n)
vxn xn_source vcm pulse(0.05 -0.05 1n 100p 100p 15.525n 31.25n)
rxp xp_source xp 100
rxn xn_source xn 100

* MODE
* Low for three cycles, high for five, then low again, with each change away from a CLK edge.
vmode mode_source 0 pwl(0 0 36n 0 36.1n {vdd} 114n {vdd} 114.1n 0)
rmode mode_source mode 1k

* DEVICE UNDER TEST
xdut clk rst p1 p1b p1d p1db p2 p2b p2d p2db p2l latch p1_tap p1_tap_bar p1d_tap_bar p2_tap p2_tap_bar p2d_tap_bar p2l_tap vdd 0 clkgen
xdut2 clk mode rst2 p1_tap p1_tap_bar p1d_tap_bar p2_tap p2_tap_bar p2d_tap_bar p2l_tap en2 p1_2 p1b_2 p1d_2 p1db_2 p2_2 p2b_2 p2d_2 p2db_2 p2l_2 latch2 bias2_on clr2 clrb2 vdd 0 clkgen2
cen2 en2 0 100f

* BIAS2 ENABLE LOAD
* The enable gates of bias2 (its inverter, the off switches and the mirror drain switches)
* with their channels on the rails, and the route of knisto.
xbn1 0 bias2_on 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 0 bias2_on 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn3 0 bias2_on 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1 vdd bias2_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 vdd bias2_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp3 vdd bias2_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbias2on bias2_on 0 5f

* INTEGRATOR RESET LOAD
* The reset gates of INT3 and INT4 with their channels on the rails, and the routes of knisto and stage2.
xrn1 0 clr2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 0 clr2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn3 0 clr2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn4 0 clr2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn5 0 clr2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn6 0 clr2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp1 vdd clrb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp2 vdd clrb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp3 vdd clrb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp4 vdd clrb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwclr2 clr2 0 19f
cwclrb2 clrb2 0 19f

* POWER-ON COPY
* A second clkgen2 on its own supply, ramped from 0 in 100 ns with CLK held high and MODE low,
* as the wcdma bench powers up. Its taps stand at their levels with CLK high and RST2 low, so
* any enable left high after the ramp would show on EN2, BIAS2_ON or P1_2.
vramp vdd_ramp 0 pwl(0 0 100n {vdd})
xpower clk_ramp 0 0 vdd_ramp 0 0 0 vdd_ramp vdd_ramp 0 en2_ramp p1_2_ramp p1b_2_ramp p1d_2_ramp p1db_2_ramp p2_2_ramp p2b_2_ramp p2d_2_ramp p2db_2_ramp p2l_2_ramp latch2_ramp bias2_on_ramp clr2_ramp clrb2_ramp vdd_ramp 0 clkgen2
rclock_ramp vdd_ramp clk_ramp 50
cen2_ramp en2_ramp 0 100f

* GATING THAT FEEDS RST BACK
* The real comparator, DAC gating and summing network, because RST, ENP and ENN fall
* a few gates after P2D and P1 must wait for them.
xsum enp enn p2l p1 p1b vcm xp xn vcm vcm vcm vcm pxp pxn pap pan pbp pbn sp sn rst vdd 0 ffsum
xcap sp sn pxp pxn pap pan pbp pbn 0 ffcap
xcmp sp sn latch outp outn vdd 0 comparator
xdac outp outn p2d refp refn cbp cbn enp enn vdd 0 dac
xcsp vcm cbp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn vcm cbn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cwrst rst 0 10f

* SECOND STAGE'S RST2 FEEDBACK
xsum2 enp2 enn2 p2l_2 p1_2 p1b_2 vcm xn xp vcm vcm vcm vcm pxp2 pxn2 pap2 pan2 pbp2 pbn2 sp2 sn2 rst2 vdd 0 ffsum
xcap2 sp2 sn2 pxp2 pxn2 pap2 pan2 pbp2 pbn2 0 ffcap2
xcmp2 sp2 sn2 latch2 outp2 outn2 vdd 0 comparator
xdac2 outp2 outn2 p2d_2 refp refn cbp2 cbn2 enp2 enn2 vdd 0 dac
xcs3p vcm cbp2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs3n vcm cbn2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwrst2 rst2 0 10f

* P1 LOADS
* INT1 and INT2 top plates to VCM, CMFB sampling
xs1a vcm t1a p1 p1b vdd 0 sw_top1
xs1b vcm t1b p1 p1b vdd 0 sw_top1
xs1c vcm t1c p1 p1b vdd 0 sw_top1
xs1d vcm t1d p1 p1b vdd 0 sw_top1
xs1e vcm t2a p1 p1b vdd 0 sw_int2
xs1f vcm t2b p1 p1b vdd 0 sw_int2
xs1g vcm t2c p1 p1b vdd 0 sw_int2
xs1h vcm t2d p1 p1b vdd 0 sw_int2
* CMFB switches of both OTAs, eight small ones
cl1 p1 0 40f
cl1b p1b 0 40f
* far ends
ct1a t1a 0 100f
ct1b t1b 0 100f
ct1c t1c 0 100f
ct1d t1d 0 100f
ct2a t2a 0 50f
ct2b t2b 0 50f
ct2c t2c 0 50f
ct2d t2d 0 50f

* P1D LOADS
* INT1 input sampling and INT2 sampling of I1
xs3a vcm s1a p1d p1db vdd 0 sw_int1
xs3b vcm s1b p1d p1db vdd 0 sw_int1
xs3c vcm s2a p1d p1db vdd 0 sw_int2
xs3d vcm s2b p1d p1db vdd 0 sw_int2
* far ends
cs1a s1a 0 100f
cs1b s1b 0 100f
cs2a s2a 0 50f
cs2b s2b 0 50f

* P2 LOADS
* INT1 and INT2 top plates to the OTA inputs
xs2a vcm o1a p2 p2b vdd 0 sw_int1
xs2b vcm o1b p2 p2b vdd 0 sw_int1
xs2c vcm o2a p2 p2b vdd 0 sw_int2
xs2d vcm o2b p2 p2b vdd 0 sw_int2
* CMFB switches
cl2 p2 0 40f
cl2b p2b 0 40f
* far ends
co1a o1a 0 100f
co1b o1b 0 100f
co2a o2a 0 50f
co2b o2b 0 50f

* P2D LOADS
* INT2 bottom plates to VCM
xs4a vcm b2a p2d p2db vdd 0 sw_int2
xs4b vcm b2b p2d p2db vdd 0 sw_int2
* far ends
cb2a b2a 0 50f
cb2b b2b 0 50f

* SECOND-STAGE P1 LOADS
* INT3 and INT4 top plates to VCM, CMFB sampling
xs5a vcm t3a p1_2 p1b_2 vdd 0 sw_int3
xs5b vcm t3b p1_2 p1b_2 vdd 0 sw_int3
xs5c vcm t4a p1_2 p1b_2 vdd 0 sw_int2
xs5d vcm t4b p1_2 p1b_2 vdd 0 sw_int2
cl5 p1_2 0 40f
cl5b p1b_2 0 40f
ct3a t3a 0 20f
ct3b t3b 0 20f
ct4a t4a 0 10f
ct4b t4b 0 10f

* SECOND-STAGE P1D LOADS
xs6a vcm s3a p1d_2 p1db_2 vdd 0 sw_int3
xs6b vcm s3b p1d_2 p1db_2 vdd 0 sw_int3
xs6c vcm s4a p1d_2 p1db_2 vdd 0 sw_int2
xs6d vcm s4b p1d_2 p1db_2 vdd 0 sw_int2
cs3a s3a 0 100f
cs3b s3b 0 100f
cs4a s4a 0 50f
cs4b s4b 0 50f

* SECOND-STAGE P2 LOADS
xs7a vcm o3a p2_2 p2b_2 vdd 0 sw_int3
xs7b vcm o3b p2_2 p2b_2 vdd 0 sw_int3
xs7c vcm o4a p2_2 p2b_2 vdd 0 sw_int2
xs7d vcm o4b p2_2 p2b_2 vdd 0 sw_int2
cl7 p2_2 0 40f
cl7b p2b_2 0 40f
co3a o3a 0 20f
co3b o3b 0 20f
co4a o4a 0 10f
co4b o4b 0 10f

* SECOND-STAGE P2D LOADS
xs8a vcm b4a p2d_2 p2db_2 vdd 0 sw_int2
xs8b vcm b4b p2d_2 p2db_2 vdd 0 sw_int2
cb4a b4a 0 50f
cb4b b4b 0 50f

* OTHER LOADS

.save v(vdd_source) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p2l) v(latch) v(rst) v(enp) v(enn)
.save v(mode) v(en2) v(bias2_on) v(p1_2) v(p1b_2) v(p1d_2) v(p1db_2) v(p2_2) v(p2b_2) v(p2d_2) v(p2db_2) v(p2l_2) v(latch2) v(rst2) v(enp2) v(enn2)
.save v(en2_ramp) v(bias2_on_ramp) v(p1_2_ramp) v(clr2_ramp) v(clrb2_ramp)

.control
tran 5p 175n 0 20p
let supply = v(vdd_source)[0]
let low = 0.25 * supply
let half = 0.5 * supply
let edge_low = 0.1 * supply
let edge_high = 0.9 * supply
let enable = (v(enp) + v(enn) + abs(v(enp) - v(enn))) / 2
let enable2 = (v(enp2) + v(enn2) + abs(v(enp2) - v(enn2))) / 2

* The clock starts with a 1 ns low half, too short for a decision, so cycle 0 is left out.
* Edges are found after each clock transition starts, not by count, so the
* start-up state cannot shift a cycle. Every measure is unlet first, and a
* cycle counts only when all of its measures were found.
let gap = 1
let lag = 1
let edge = 0
let p2l_delay = 0
let latch_after = 0
let good = 0
let edges_found = 0
let cycle = 1
while cycle < 11
  let rise_start = 1n + cycle * 15.625n
  let fall_start = rise_start + 7.8125n

  * P2 off to P1 on, with the enables and RST on the falling side
  unlet p2_off p2d_off enable_off reset_off p1_on
  meas tran p2_off when v(p2)=$&low fall=1 td=$&rise_start
  meas tran p2d_off when v(p2d)=$&low fall=1 td=$&rise_start
  meas tran enable_off when enable=$&low fall=1 td=$&rise_start
  meas tran reset_off when v(rst)=$&low fall=1 td=$&rise_start
  meas tran p1_on when v(p1)=$&low rise=1 td=$&rise_start
  let gap_on = p1_on - max(max(p2_off, p2d_off), max(enable_off, reset_off))

  * P1 off to P2 on
  unlet p1_off p1d_off p2_on
  meas tran p1_off when v(p1)=$&low fall=1 td=$&fall_start
  meas tran p1d_off when v(p1d)=$&low fall=1 td=$&fall_start
  meas tran p2_on when v(p2)=$&low rise=1 td=$&fall_start
  let gap_off = p2_on - max(p1_off, p1d_off)

  * delayed copies at mid-rail
  unlet p1_fall p1d_fall p2_fall p2d_fall
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&fall_start
  meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&fall_start
  meas tran p2_fall when v(p2)=$&half fall=1 td=$&rise_start
  meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&rise_start
  let lag_cycle = min(p1d_fall - p1_fall, p2d_fall - p2_fall)

  * late P2 and LATCH
  unlet p2_rise p2l_rise latch_rise
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&fall_start
  meas tran p2l_rise when v(p2l)=$&half rise=1 td=$&fall_start
  meas tran latch_rise when v(latch)=$&half rise=1 td=$&fall_start
  let p2l_cycle = p2l_rise - p2_rise
  let latch_cycle = latch_rise - p1_fall

  * 10-90% edges at the switch gates
  let edge_cycle = 0
  foreach net p1 p1b p1d p1db p2 p2b p2d p2db
    unlet rise_time fall_time
    meas tran rise_time trig v($net) val=$&edge_low rise=1 td=$&rise_start targ v($net) val=$&edge_high rise=1 td=$&rise_start
    meas tran fall_time trig v($net) val=$&edge_high fall=1 td=$&rise_start targ v($net) val=$&edge_low fall=1 td=$&rise_start
    let edge_cycle = max(edge_cycle, max(rise_time, fall_time))
    let edges_found = edges_found + 1 + 0 * (rise_time + fall_time)
  end

  let gap = min(gap, min(gap_on, gap_off))
  let lag = min(lag, lag_cycle)
  let edge = max(edge, edge_cycle)
  let p2l_delay = max(p2l_delay, p2l_cycle)
  let latch_after = max(latch_after, latch_cycle)
  let good = good + 1 + 0 * (gap_on + gap_off + lag_cycle + p2l_cycle + latch_cycle)
  let cycle = cycle + 1
end

if good + edges_found = 90
  let gap_ns = gap * 1e9
  let lag_ns = lag * 1e9
  let edge_ns = edge * 1e9
  let p2l_delay_ns = p2l_delay * 1e9
  let latch_after_ns = latch_after * 1e9
  echo "gap_ns = $&gap_ns"
  echo "lag_ns = $&lag_ns"
  echo "edge_ns = $&edge_ns"
  echo "p2l_delay_ns = $&p2l_delay_ns"
  echo "latch_after_p1_ns = $&latch_after_ns"
else
  echo "gap_ns = failed"
  echo "lag_ns = failed"
  echo "edge_ns = failed"
  echo "p2l_delay_ns = failed"
  echo "latch_after_p1_ns = failed"
end

* SECOND STAGE
* MODE enables cycles 4 to 8. The gaps start from cycle 5, since P1_2 of cycle 4 has no RST2 to wait for.
let gap2 = 1
let lag2 = 1
let edge2 = 0
let p2l_delay2 = 0
let latch_after2 = 0
let good2 = 0
let edges_found2 = 0
let cycle = 5
while cycle < 9
  let rise_start = 1n + cycle * 15.625n
  let fall_start = rise_start + 7.8125n

  * P2_2 off to P1_2 on, with the enables and RST on the falling side
  unlet p2_off p2d_off enable_off reset_off p1_on
  meas tran p2_off when v(p2_2)=$&low fall=1 td=$&rise_start
  meas tran p2d_off when v(p2d_2)=$&low fall=1 td=$&rise_start
  meas tran enable_off when enable2=$&low fall=1 td=$&rise_start
  meas tran reset_off when v(rst2)=$&low fall=1 td=$&rise_start
  meas tran p1_on when v(p1_2)=$&low rise=1 td=$&rise_start
  let gap_on = p1_on - max(max(p2_off, p2d_off), max(enable_off, reset_off))

  * P1_2 off to P2_2 on
  unlet p1_off p1d_off p2_on
  meas tran p1_off when v(p1_2)=$&low fall=1 td=$&fall_start
  meas tran p1d_off when v(p1d_2)=$&low fall=1 td=$&fall_start
  meas tran p2_on when v(p2_2)=$&low rise=1 td=$&fall_start
  let gap_off = p2_on - max(p1_off, p1d_off)

  * delayed copies at mid-rail
  unlet p1_fall p1d_fall p2_fall p2d_fall
  meas tran p1_fall when v(p1_2)=$&half fall=1 td=$&fall_start
  meas tran p1d_fall when v(p1d_2)=$&half fall=1 td=$&fall_start
  meas tran p2_fall when v(p2_2)=$&half fall=1 td=$&rise_start
  meas tran p2d_fall when v(p2d_2)=$&half fall=1 td=$&rise_start
  let lag_cycle = min(p1d_fall - p1_fall, p2d_fall - p2_fall)

  * late P2 and LATCH
  unlet p2_rise p2l_rise latch_rise
  meas tran p2_rise when v(p2_2)=$&half rise=1 td=$&fall_start
  meas tran p2l_rise when v(p2l_2)=$&half rise=1 td=$&fall_start
  meas tran latch_rise when v(latch2)=$&half rise=1 td=$&fall_start
  let p2l_cycle = p2l_rise - p2_rise
  let latch_cycle = latch_rise - p1_fall

  * 10-90% edges at the switch gates
  let edge_cycle = 0
  foreach net p1_2 p1b_2 p1d_2 p1db_2 p2_2 p2b_2 p2d_2 p2db_2
    unlet rise_time fall_time
    meas tran rise_time trig v($net) val=$&edge_low rise=1 td=$&rise_start targ v($net) val=$&edge_high rise=1 td=$&rise_start
    meas tran fall_time trig v($net) val=$&edge_high fall=1 td=$&rise_start targ v($net) val=$&edge_low fall=1 td=$&rise_start
    let edge_cycle = max(edge_cycle, max(rise_time, fall_time))
    let edges_found2 = edges_found2 + 1 + 0 * (rise_time + fall_time)
  end

  let gap2 = min(gap2, min(gap_on, gap_off))
  let lag2 = min(lag2, lag_cycle)
  let edge2 = max(edge2, edge_cycle)
  let p2l_delay2 = max(p2l_delay2, p2l_cycle)
  let latch_after2 = max(latch_after2, latch_cycle)
  let good2 = good2 + 1 + 0 * (gap_on + gap_off + lag_cycle + p2l_cycle + latch_cycle)
  let cycle = cycle + 1
end


* WHOLE PULSES
* Cycle 4 is the first enabled one and cycle 8 the last. Its P1_2, P2_2 and LATCH2 are compared
* with the first stage's, and the second stage's phases must rest through cycles 2, 3, 9 and 10.
let width_error = 0
let widths_found = 0
let cycle = 4
while cycle < 9
  let rise_start = 1n + cycle * 15.625n
  let fall_start = rise_start + 7.8125n
  unlet a_on a_off b_on b_off c_on c_off d_on d_off e_on e_off f_on f_off
  meas tran a_on when v(p1)=$&half rise=1 td=$&rise_start
  meas tran a_off when v(p1)=$&half fall=1 td=$&rise_start
  meas tran b_on when v(p1_2)=$&half rise=1 td=$&rise_start
  meas tran b_off when v(p1_2)=$&half fall=1 td=$&rise_start
  meas tran c_on when v(p2)=$&half rise=1 td=$&fall_start
  meas tran c_off when v(p2)=$&half fall=1 td=$&fall_start
  meas tran d_on when v(p2_2)=$&half rise=1 td=$&fall_start
  meas tran d_off when v(p2_2)=$&half fall=1 td=$&fall_start
  meas tran e_on when v(latch)=$&half rise=1 td=$&fall_start
  meas tran e_off when v(latch)=$&half fall=1 td=$&fall_start
  meas tran f_on when v(latch2)=$&half rise=1 td=$&fall_start
  meas tran f_off when v(latch2)=$&half fall=1 td=$&fall_start
  let width_cycle = max(abs((b_off - b_on) - (a_off - a_on)), abs((d_off - d_on) - (c_off - c_on)))
  let width_cycle = max(width_cycle, abs((f_off - f_on) - (e_off - e_on)))
  let width_error = max(width_error, width_cycle)
  let widths_found = widths_found + 1 + 0 * width_cycle
  let cycle = cycle + 1
end
let positive = max(max(max(v(p1_2), v(p1d_2)), max(v(p2_2), v(p2d_2))), max(v(p2l_2), v(latch2)))
let negative = min(min(v(p1b_2), v(p1db_2)), min(v(p2b_2), v(p2db_2)))
meas tran idle1_high max positive from=36n to=63n
meas tran idle2_high max positive from=148n to=173n
meas tran idle1_low min negative from=36n to=63n
meas tran idle2_low min negative from=148n to=173n
meas tran mode_rise when v(mode)=$&half rise=1
meas tran en2_rise when v(en2)=$&half rise=1 td=$&mode_rise
meas tran mode_fall when v(mode)=$&half fall=1
meas tran en2_fall when v(en2)=$&half fall=1 td=$&mode_fall

* BIAS2 TURN-OFF
* bias2 must stay on until the last enabled cycle's P1D_2 and P2D_2 have fallen.
meas tran bias2_rise when v(bias2_on)=$&half rise=1 td=$&mode_rise
meas tran bias2_fall when v(bias2_on)=$&half fall=1 td=$&mode_fall
meas tran p1d2_last when v(p1d_2)=$&half fall=last
meas tran p2d2_last when v(p2d_2)=$&half fall=last

if good2 + edges_found2 + widths_found = 41
  let stage2_gap_ns = gap2 * 1e9
  let stage2_lag_ns = lag2 * 1e9
  let stage2_edge_ns = edge2 * 1e9
  let stage2_p2l_delay_ns = p2l_delay2 * 1e9
  let stage2_latch_after_p1_ns = latch_after2 * 1e9
  let stage2_width_error_ns = width_error * 1e9
  echo "stage2_gap_ns = $&stage2_gap_ns"
  echo "stage2_lag_ns = $&stage2_lag_ns"
  echo "stage2_edge_ns = $&stage2_edge_ns"
  echo "stage2_p2l_delay_ns = $&stage2_p2l_delay_ns"
  echo "stage2_latch_after_p1_ns = $&stage2_latch_after_p1_ns"
  echo "stage2_width_error_ns = $&stage2_width_error_ns"
else
  echo "stage2 timing = failed"
end
let stage2_idle_high_v = max(idle1_high, idle2_high)
let stage2_idle_bar_low_v = min(idle1_low, idle2_low)
let mode_to_en2_rise_ns = (en2_rise - mode_rise) * 1e9
let mode_to_en2_fall_ns = (en2_fall - mode_fall) * 1e9
echo "stage2_idle_high_v = $&stage2_idle_high_v"
echo "stage2_idle_bar_low_v = $&stage2_idle_bar_low_v"
echo "mode_to_en2_rise_ns = $&mode_to_en2_rise_ns"
echo "mode_to_en2_fall_ns = $&mode_to_en2_fall_ns"
let mode_to_bias2_rise_ns = (bias2_rise - mode_rise) * 1e9
let bias2_off_after_p1d_ns = (bias2_fall - p1d2_last) * 1e9
let bias2_off_after_p2d_ns = (bias2_fall - p2d2_last) * 1e9
let en2_fall_after_p1d_ns = (en2_fall - p1d2_last) * 1e9
echo "mode_to_bias2_rise_ns = $&mode_to_bias2_rise_ns"
echo "bias2_off_after_p1d_ns = $&bias2_off_after_p1d_ns"
echo "bias2_off_after_p2d_ns = $&bias2_off_after_p2d_ns"
echo "en2_fall_after_p1d_ns = $&en2_fall_after_p1d_ns"

* POWER-ON STATE
meas tran en2_power_on max v(en2_ramp) from=100n to=175n
meas tran bias2_on_power_on max v(bias2_on_ramp) from=100n to=175n
meas tran p1_2_power_on max v(p1_2_ramp) from=100n to=175n
meas tran clr2_power_on min v(clr2_ramp) from=100n to=175n
echo "en2_power_on_v = $&en2_power_on"
echo "bias2_on_power_on_v = $&bias2_on_power_on"
echo "p1_2_power_on_v = $&p1_2_power_on"
echo "clr2_power_on_v = $&clr2_power_on"
.endc

.end
