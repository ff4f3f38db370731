Knisto comparator decisions on its summing network for the model

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/clkgen2_load.inc

.csparam half={vdd/2}
.csparam high={0.9*vdd}
.csparam low={0.1*vdd}

* SUPPLY, REFERENCES AND CLOCK
vsupply vsupply 0 {vdd}
rsupply vsupply VDD 0.5
vcm vcm_src 0 {vdd/2}
rcm vcm_src VCM 20
vrefp refp_src 0 {vdd/2+0.5}
rrefp refp_src REFP 20
vrefn refn_src 0 {vdd/2-0.5}
rrefn refn_src REFN 20
* CLK is parked high for 4 ns, then falls to start the decision of cycle 1
vclk clk_src 0 pulse({vdd} 0 4n 100p 100p 7.7125n 15.625n)
rclk clk_src CLK 50

* INPUT DRIVE
* The differential X drive of each cycle is a fixed value plus, in search cycles, one of two
* search levels. After a search decision its level moves by the next step against the decision,
* integrated from a current window in the following P2 while the input plates sit on VCM.
vfixed fixed 0 pwl(@FIXED@)
vselecta selecta 0 pwl(@SELECT_A@)
vselectb selectb 0 pwl(@SELECT_B@)
vwindowa windowa 0 pwl(@WINDOW_A@)
vwindowb windowb 0 pwl(@WINDOW_B@)
bsearcha 0 searcha i=-v(windowa)*(v(DOUT) > {vdd/2} ? 1 : -1)
csearcha searcha 0 1n
rsearcha searcha 0 1t
bsearchb 0 searchb i=-v(windowb)*(v(DOUT) > {vdd/2} ? 1 : -1)
csearchb searchb 0 1n
rsearchb searchb 0 1t
bdrive drive 0 v=v(fixed) + v(selecta)*v(searcha) + v(selectb)*v(searchb)
vcmx cmx 0 {vdd/2}
bxp xp_src cmx v=v(drive)/2
bxn xn_src cmx v=-v(drive)/2
rxp xp_src XP 100
rxn xn_src XN 100
rap cmx AP 300
ran cmx AN 300
rbp cmx BP 300
rbn cmx BN 300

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

.save v(SP) v(SN) v(P1) v(LATCH) v(DOUT) v(ENP) v(ENN) v(drive)

.control
set num_threads=1
tran @STEP@ @STOP@
let ud = v(SP) - v(SN)

* EACH CYCLE: HELD INPUT AS LATCH STARTS TO RISE, DECISION
* The input is read after the P1 switches have opened, because their charge moves it by up to a
* fifth, and the reading during that edge depends on the time step.
foreach k @CYCLES@
  meas tran ts$k when v(P1)=$&high fall=$k
  meas tran tq$k when v(LATCH)=$&low rise=$k
  meas tran tl$k when v(LATCH)=$&half rise=$k
  let sampled = ts$k
  let held = tq$k
  let read = tl$k + 4n
  meas tran u$k find ud at=$&held
  meas tran x$k find v(drive) at=$&sampled
  meas tran d$k find v(DOUT) at=$&read
end
@TIMING@
.endc
.end
