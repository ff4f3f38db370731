Knisto comparator, SR latch, DAC gating and summing network on the modulator phases
.include ../cells/clkgen.spice
.include ../cells/ffsum.spice
.include ../cells/dac.spice
.include clkgen2_load.inc

.csparam half={vdd/2}
.csparam high={0.9*vdd}

* SUPPLY, REFERENCES AND CLOCK
vsupply vsupply 0 {vdd}
rsupply vsupply VDD 0.5
vcm vcm_src 0 {vdd/2}
rcm vcm_src VCM 20
vrefp refp_src 0 {vdd/2+0.5}
rrefp refp_src REFP 20
vrefn refn_src 0 {vdd/2-0.5}
rrefn refn_src REFN 20
* CLK is parked high for 4 ns, then falls to start cycle 1
vclk clk_src 0 pulse({vdd} 0 4n 100p 100p 7.7125n 15.625n)
rclk clk_src CLK 50

* SUMMING NETWORK INPUTS
* Each value changes in mid P2 and is sampled in the following P1. Cycle 1 has every plate at VCM,
* cycles 2 to 6 alternate near 2 mV at the summing nodes, 7 to 9 are near ties, and 10 is near 10 mV.
* xstep and xlarge are the drives per side, set again by the trim run in .control.
.param xstep=0.0075
.param xlarge=0.037875
.param xtie=0.00015
vcmx cmx 0 {vdd/2}
vxp xp_src cmx pwl(0n 0 7n 0 7.1n {xstep} 22.625n {xstep} 22.725n {-xstep} 38.25n {-xstep} 38.35n {xstep}
+ 53.875n {xstep} 53.975n {-xstep} 69.5n {-xstep} 69.6n {xstep} 85.125n {xstep} 85.225n {xtie}
+ 100.75n {xtie} 100.85n 0 116.375n 0 116.475n {-xtie} 132n {-xtie} 132.1n {xlarge})
vxn xn_src cmx pwl(0n 0 7n 0 7.1n {-xstep} 22.625n {-xstep} 22.725n {xstep} 38.25n {xstep} 38.35n {-xstep}
+ 53.875n {-xstep} 53.975n {xstep} 69.5n {xstep} 69.6n {-xstep} 85.125n {-xstep} 85.225n {-xtie}
+ 100.75n {-xtie} 100.85n 0 116.375n 0 116.475n {xtie} 132n {xtie} 132.1n {-xlarge})
rxp xp_src XP 100
rxn xn_src XN 100
vap ap_src cmx pwl(0n 0 7n 0 7.1n 0.05)
van an_src cmx pwl(0n 0 7n 0 7.1n -0.05)
vbp bp_src cmx pwl(0n 0 7n 0 7.1n -0.05)
vbn bn_src cmx pwl(0n 0 7n 0 7.1n 0.05)
rap ap_src AP 300
ran an_src AN 300
rbp bp_src BP 300
rbn bn_src BN 300

* BLOCKS
xclk CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB P2L LATCH P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP VDD 0 clkgen
xclk2 CLK P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP VDD 0 clkgen2_load
xsum ENP ENN P2L P1 P1B VCM XP XN AP AN BP BN PXP PXN PAP PAN PBP PBN SP SN RST VDD 0 ffsum
xcap SP SN PXP PXN PAP PAN PBP PBN 0 ffcap
xcmp SP SN LATCH OUTP OUTN VDD 0 comparator
xsr OUTP OUTN DOUT VDD 0 srlatch
xdac OUTP OUTN P2D REFP REFN CBP CBN ENP ENN VDD 0 dac

* LOADS
* Cs1 with its top plate on VCM and its bottom plate returned to VCM on P1D, as INT1 would.
xcsp VCM CBP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn VCM CBN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbp CBP 0 15f
cbn CBN 0 15f
xs1 CBP P1D VCM 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2 CBP P1DB VCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3 CBN P1D VCM 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs4 CBN P1DB VCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cdout DOUT 0 100f

* Summing nodes start at 0 V to check that every P2 resets them.
.ic v(SP)=0 v(SN)=0

.save v(SP) v(SN) v(VCM) v(CLK) v(P1) v(LATCH) v(P2) v(DOUT) v(ENP) v(ENN)

.control
* TRIM OF THE 2 MV DRIVE
* The gain from X to the comparator input differs by half between corners and can move
* with extraction, so a short run through cycles 3 and 4 (X negative, then positive)
* measures the gain and any offset first. Both drives are then scaled so that the
* weaker 2 mV cycle lands at 1.95 mV.
tran 10p 54n
let ud = v(SP) - v(SN)
meas tran ts3 when v(P1)=$&high fall=3
meas tran ts4 when v(P1)=$&high fall=4
meas tran u3 find ud at=$&ts3
meas tran u4 find ud at=$&ts4
let swing = (u4 - u3)/2
let offset = (u4 + u3)/2
let trim_ok = swing gt 0.0005
let scale = 1
if trim_ok
  let scale = (0.00195 + abs(offset)) / swing
end
let xstep_trim = 0.0075 * scale
let xlarge_trim = 5.05 * xstep_trim
echo "trim_scale = $&scale"
let offset_mv = offset*1000
echo "trim_offset_mv = $&offset_mv"
set trim_good = $&trim_ok
alterparam xstep = $&xstep_trim
alterparam xlarge = $&xlarge_trim
reset

* MODULATOR CYCLES
tran 10p 160.75n

let ud = v(SP) - v(SN)
let cm = (v(SP) + v(SN))/2 - v(VCM)

* 2 mV cycles, each decision the opposite of the one before
foreach k 3 4 5 6
  meas tran tl$k when v(LATCH)=$&half rise=$k
  meas tran ts$k when v(P1)=$&high fall=$k
  let tlatch = tl$k
  let tsample = ts$k
  meas tran td$k when v(DOUT)=$&half cross=1 td=$&tlatch
  meas tran tc$k when v(CLK)=$&half fall=$k
  meas tran u$k find ud at=$&tsample
end
let dt3 = td3 - tl3
let dt4 = td4 - tl4
let dt5 = td5 - tl5
let dt6 = td6 - tl6
let tres = dt3
if dt4 > tres
  let tres = dt4
end
if dt5 > tres
  let tres = dt5
end
if dt6 > tres
  let tres = dt6
end
* CLK falling to DOUT, the valid time that the logic's input registers take
let tclk = td3 - tc3
if td4 - tc4 > tclk
  let tclk = td4 - tc4
end
if td5 - tc5 > tclk
  let tclk = td5 - tc5
end
if td6 - tc6 > tclk
  let tclk = td6 - tc6
end
let umin = abs(u3)
if abs(u4) < umin
  let umin = abs(u4)
end
if abs(u5) < umin
  let umin = abs(u5)
end
if abs(u6) < umin
  let umin = abs(u6)
end

* near ties
foreach k 7 8 9
  meas tran ts$k when v(P1)=$&high fall=$k
  let tsample = ts$k
  meas tran u$k find ud at=$&tsample
end
let utie = abs(u7)
if abs(u8) > utie
  let utie = abs(u8)
end
if abs(u9) > utie
  let utie = abs(u9)
end

* 10 mV cycle
meas tran tl10 when v(LATCH)=$&half rise=10
meas tran ts10 when v(P1)=$&high fall=10
meas tran te10 when v(ENP)=$&half rise=1 td=$&tl10
meas tran u10 find ud at=$&ts10

* enable overlap over the whole run
let both = (v(ENP) gt half) and (v(ENN) gt half)
meas tran overlap integ both from=0 to=160.75n

* summing-node common mode at the end of the first P2
meas tran tp2 when v(P2)=$&half fall=1
meas tran cmerr find cm at=$&tp2

let u_min_mv = umin*1000
let u_tie_mv = utie*1000
let u_10mv_mv = u10*1000
let t_enable_10mv_ns = (te10 - tl10)*1e9
let en_overlap_ns = overlap*1e9
let lowcm_error_mv = abs(cmerr)*1000
let t_resolve_ns = tres*1e9
let clk_to_dout_ns = tclk*1e9
echo "u_min_mv = $&u_min_mv"
echo "u_tie_mv = $&u_tie_mv"
echo "u_10mv_mv = $&u_10mv_mv"
echo "t_enable_10mv_ns = $&t_enable_10mv_ns"
echo "en_overlap_ns = $&en_overlap_ns"
echo "lowcm_error_mv = $&lowcm_error_mv"
echo "clk_to_dout_ns = $&clk_to_dout_ns"
* A resolve time only counts for 2 mV or less at the comparator, with enables that never
* overlap and summing nodes that recover from the start at 0 V, so any failure withholds it.
if $trim_good eq 0
  echo "t_resolve_ns is withheld because the trim run found no gain from X"
else
  if u_min_mv > 2
    echo "t_resolve_ns is withheld because the 2 mV cycles reached the comparator above 2 mV"
  else
    if en_overlap_ns > 0
      echo "t_resolve_ns is withheld because ENP and ENN overlapped"
    else
      if lowcm_error_mv > 20
        echo "t_resolve_ns is withheld because the summing nodes did not return to VCM"
      else
        echo "t_resolve_ns = $&t_resolve_ns"
      end
    end
  end
end
.endc

.end
