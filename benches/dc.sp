Knisto first stage in GSM mode, DC input at a quarter of the reference
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/stage1.spice
.include clkgen2_load.inc

.param period=15.625n
.param tramp=100n
.param tstart=500n
.param ncycles=240
.param tstop={tstart + ncycles*period + 1n}
.param vcm={vdd/2}
.csparam tstart={tstart}
.csparam period={period}
.csparam ncycles={ncycles}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* SUPPLY, REFERENCES AND INPUT
* Every source ramps with the supply from zero, so all capacitors start discharged.
vdd vdds 0 pwl(0 0 {tramp} {vdd})
rdd vdds vddp 0.5
vss vss 0 0
vrp refps 0 pwl(0 0 {tramp} {vcm+0.5})
vrn refns 0 pwl(0 0 {tramp} {vcm-0.5})
vcm vcms 0 pwl(0 0 {tramp} {vcm})
rrp refps refp 20
rrn refns refn 20
rcm vcms vcm 20
vip vips 0 pwl(0 0 {tramp} {vcm+0.125})
vin vins 0 pwl(0 0 {tramp} {vcm-0.125})
rip vips vinp 100
rin vins vinn 100
iib vdds ibias pwl(0 0 {tramp} 10u)
rib vdds ibias 10meg

* CLOCK
* Parked high through the ramp, then 64 MHz from tstart, first low half at tstart + period/2.
vck1 clkm 0 pwl(0 0 {tramp} {vdd})
vck2 clks clkm pulse(0 {-vdd} {tstart+period/2} 100p 100p {period/2-100p} {period})
rck clks clk 50

* DEVICE UNDER TEST
* I2 is a port of stage1, so its nets are named as the post script reads them.
xdut vddp vss vinp vinn refp refn vcm ibias clk dout xdut.i2p xdut.i2n
+ p1_tap p1_tap_bar p1d_tap_bar p2_tap p2_tap_bar p2d_tap_bar p2l_tap stage1
cdout dout 0 100f

* SECOND-STAGE CLOCK GENERATOR, GATES ONLY
* In GSM mode clkgen2 holds every second-stage phase at rest and bias2 is off, so of
* them the first stage sees only clkgen2's gates on CLK and on its phase taps.
xclk2 clk p1_tap p1_tap_bar p1d_tap_bar p2_tap p2_tap_bar p2d_tap_bar p2l_tap vddp vss clkgen2_load

* SECOND STAGE ON I2, OFF
* The second stage reaches the first only through its switches on I2. INT3's bottom-plate
* switches with Cs3, and the second summing cell's X switches with their unit and reset
* switches, are kept as kit devices, gated off at the rails as clkgen2 holds them
* (P1_2, P1D_2 and RST2 low).
xs3p xdut.i2p cb3p vss vddp vddp vss sw_int3
xs3n xdut.i2n cb3n vss vddp vddp vss sw_int3
xcs3p t3p cb3p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs3n t3n cb3n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cb3p cb3p vss 8f
cb3n cb3n vss 8f
ct3p t3p vss 2f
ct3n t3n vss 2f
xf1 xdut.i2p vss px2p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2 xdut.i2p vddp px2p vddp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3 xdut.i2n vss px2n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4 xdut.i2n vddp px2n vddp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf5 vcm vss px2p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf6 vcm vddp px2p vddp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf7 vcm vss px2n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf8 vcm vddp px2n vddp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2p sp2 px2p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xu2n sn2 px2n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
cx2p px2p vss 2.75f
cx2n px2n vss 2.75f
csp2 sp2 vss 410f              ; the array's other 16 units and its routing
csn2 sn2 vss 410f

* KLU takes about two thirds of Sparse's CPU time here, with the same bits (design notes).
.options klu

.save v(dout) v(clk) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
.save i(vdd) i(vrp) i(vrn) i(vcm) v(ibias) v(vdds) v(refps) v(refns) v(vcms) v(vddp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
.include dc_power_save.inc
* The model bench sets step_limit, the largest time step, from its --step.
tran 20p $&tstop 0 $step_limit
shell python3 $ROOT/benches/cpu_time.py dc_cpu.txt

* POWER, cycles 41 to 240
let t1 = tstart + 40*period
let t2 = tstart + ncycles*period
let p_dd = -v(vdds)*i(vdd)
let p_rp = -v(refps)*i(vrp)
let p_rn = -v(refns)*i(vrn)
let p_cm = -v(vcms)*i(vcm)
let p_ib = 10e-6*(v(vdds) - v(ibias))
meas tran pdd avg p_dd from=$&t1 to=$&t2
meas tran prp avg p_rp from=$&t1 to=$&t2
meas tran prn avg p_rn from=$&t1 to=$&t2
meas tran pcm avg p_cm from=$&t1 to=$&t2
meas tran pib avg p_ib from=$&t1 to=$&t2
let power = 1e3*(pdd + prp + prn + pcm + pib)
echo "power_mw = $&power"
let supply = 1e3*pdd
echo "supply_mw = $&supply"

* POWER BY BLOCK
* OTA1, OTA2, bias and logic (DAC gating and summing-network reset) add up their devices'
* currents from VDD. The clock figure is the rest of the supply current less the 10 uA
* bias input, so it also carries the comparator and SR latch. The six figures add up to
* power_mw less pib.
.include dc_power_sum.inc
let p_ota1 = v(vddp)*supply_ota1
let p_ota2 = v(vddp)*supply_ota2
let p_bias = v(vddp)*supply_bias + 10e-6*v(vdds)
let p_logic = v(vddp)*supply_logic
meas tran pota1 avg p_ota1 from=$&t1 to=$&t2
meas tran pota2 avg p_ota2 from=$&t1 to=$&t2
meas tran pbias avg p_bias from=$&t1 to=$&t2
meas tran plogic avg p_logic from=$&t1 to=$&t2
let power_ota1_mw = 1e3*pota1
let power_ota2_mw = 1e3*pota2
let power_bias_mw = 1e3*pbias
let power_logic_mw = 1e3*plogic
let power_clock_mw = 1e3*(pdd - pota1 - pota2 - pbias - plogic)
let power_references_mw = 1e3*(prp + prn + pcm)
echo "power_ota1_mw = $&power_ota1_mw"
echo "power_ota2_mw = $&power_ota2_mw"
echo "power_bias_mw = $&power_bias_mw"
echo "power_clock_mw = $&power_clock_mw"
echo "power_logic_mw = $&power_logic_mw"
echo "power_references_mw = $&power_references_mw"

* WAVEFORMS FOR THE POST SCRIPT
linearize v(dout) v(clk) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
wrdata dc_wave.txt v(dout) v(clk) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
echo "timing tstart=$&tstart period=$&period ncycles=$&ncycles vdd=$&vsupply" > dc_timing.txt
.endc
.end
