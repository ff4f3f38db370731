.subckt bias IBIAS VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT REFERENCE
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA reference
* TOP SOURCE REFERENCE
xsinkp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; fifteen units, so VBP settles on about 55 pF of OTA gates within the start-up time
xcasp VBP VBPC topd VDD sky130_fd_pr__pfet_01v8 l=0.2 w=139.5 nf=1 ad=40.455 as=40.455 pd=279.58 ps=279.58
xtop topd VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=342.3 nf=1 ad=99.267 as=99.267 pd=685.18 ps=685.18  ; fifteen 10 uA units of the OTA1 top source, cascoded to match its vds

* TAIL GATE
xsrcbn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=68.4 nf=1 ad=19.836 as=19.836 pd=137.38 ps=137.38  ; three units to charge the tail gates quickly
xdiodebn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; three 10 uA units of the OTA1 tail

* PMOS CASCODE GATE
* A cascode copy at the OTA's current density sits on a PMOS in triode whose gate is VBPC, so the
* top sources keep 0.06 to 0.11 V above vdsat and the rest goes to the cascodes. The triode device is
* short because a long one lets the margin spread twice as far between ss_cold and fast-hot corners.
xsinkc VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; three units
xpccas VBPC VBPC pcx VDD sky130_fd_pr__pfet_01v8 l=0.2 w=27.8 nf=1 ad=8.062 as=8.062 pd=56.18 ps=56.18
xpctop pcx VBPC VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58

* NMOS CASCODE GATE
* Same scheme for the sinks: a cascode copy on an L=4 NMOS in triode, gate on VBNC.
xsrcnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=68.4 nf=1 ad=19.836 as=19.836 pd=137.38 ps=137.38  ; three units
xnccas VBNC VBNC ncx VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncsink ncx VBNC VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CMFB REFERENCE REPLICA
* Two fifths of an OTA1 half (top source, cascodes, half the tail and a sink) whose gate
* settles where the real sinks balance the currents at VCM, so VCMB tracks every corner.
* It carries about 200 uA so that VCMB charges the 66 pF of sink gates before the clock starts.
xreptop reptop VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=423 nf=1 ad=122.67 as=122.67 pd=846.58 ps=846.58
xrepcasp VCMB VBPC reptop VDD sky130_fd_pr__pfet_01v8 l=0.2 w=186 nf=1 ad=53.94 as=53.94 pd=372.58 ps=372.58
xrepin VCMB VCMB reptail reptail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58  ; wide, so the tail copy sees about the OTA tail's vds at the lower VCMB of the wide sinks
xreptail reptail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrepcasn VCMB VBNC repsink VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=34.6 nf=1 ad=10.034 as=10.034 pd=69.78 ps=69.78
xrepsink repsink VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=250 nf=1 ad=72.5 as=72.5 pd=500.58 ps=500.58

* DECOUPLING
xdecp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; PMOS gates ride on VDD for supply rejection
cdecpb VDD VSS 30f
xdecpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdeccm VCMB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; absorbs the refresh kicks of both CMFBs
* WIRING
ctopd topd VSS 2f
creptop reptop VSS 2f
creptail reptail VSS 2f
crepsink repsink VSS 2f
cpcx pcx VSS 2f
cncx ncx VSS 2f
.ends bias
