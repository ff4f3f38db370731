Knisto integrator noise at the virtual ground and slew current for the model

.include @HEADER@
.include @NETLIST@
* KLU breaks .noise, so this deck keeps the Sparse solver
.option sparse

* DEVICE UNDER TEST
@DUT@

* CAPACITORS
@PARAMS@

* FIXTURE SUBCIRCUITS
@FIXTURE@

* INTEGRATION PHASE, BOTTOM PLATES DRIVEN THROUGH THE REFERENCE'S 20 OHM
xn gpn gnn gpn gnn cn cn onp onn bnp bnn vcm_n vdd_n phase2
xrn vdd_n vcm_n rails
vbnp srnp vcm_n dc 0 ac 0.5
vbnn srnn vcm_n dc 0 ac 0.5 180
rrnp srnp bnp 20
rrnn srnn bnn 20

* SLEW CURRENT: outputs held at VCM, inputs at rest or overdriven by 0.6 V
.subckt slew outp outn vcm vdd vov=0
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vcmb vdd 0 bias
xota inp inn outp outn vbn vbp vbpc vbnc vbn vcmb vdd 0 amp
vinp inp vcm {vov/2}
vinn inn vcm {-vov/2}
.ends slew
vsups vdd_s 0 {vdd}
vcms vcm_s 0 {vdd/2}
xslew0 s0p s0n vcm_s vdd_s slew vov=0
vs0p s0p vcm_s 0
vs0n s0n vcm_s 0
xslewu sup sun vcm_s vdd_s slew vov=0.6
vsup sup vcm_s 0
vsun sun vcm_s 0
xslewd sdp sdn vcm_s vdd_s slew vov=-0.6
vsdp sdp vcm_s 0
vsdn sdn vcm_s 0

.control
set num_threads=1

* OPERATING POINT AND SLEW CURRENT
op
let in_cm = (v(gpn) + v(gnn))/2
let out_cm = (v(onp) + v(onn))/2
let cm_error = max(abs(in_cm - v(vcm_n)), abs(out_cm - v(vcm_n)))
echo "cm_error_v = $&cm_error"
let rest = i(vs0p) - i(vs0n)
let up = abs(i(vsup) - i(vsun) - rest)/2
let down = abs(i(vsdp) - i(vsdn) - rest)/2
let slew_ua = min(up, down)*1e6
echo "slew_ua = $&slew_ua"

* NOISE AT THE VIRTUAL GROUND
* The 10 Gohm DC paths across Ci and the CMFB sense caps exist only in the bench, and at 1 kHz
* their current noise through Ci would exceed the OTA's. The 350 ohm switches and the reference's
* 20 ohm belong to kT/C, which the model counts on its own. All of them are made noiseless.
alter @r.xn.rcip[noisy]=0
alter @r.xn.rcin[noisy]=0
alter @r.xn.xdc.rp[noisy]=0
alter @r.xn.xdc.rn[noisy]=0
alter @r.xn.rtp[noisy]=0
alter @r.xn.rtn[noisy]=0
alter @r.xn.rbp[noisy]=0
alter @r.xn.rbn[noisy]=0
alter @rrnp[noisy]=0
alter @rrnn[noisy]=0
noise v(gpn, gnn) vbnp dec 20 1k 20g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
