.subckt bias IBIAS VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT REFERENCE
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA reference
* TOP SOURCE REFERENCE
xsinkp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; ten units, so VBP settles on the OTA gates within the start-up time
xcasp VBP VBPC topd VDD sky130_fd_pr__pfet_01v8 l=0.2 w=38.46 nf=1 ad=11.15 as=11.15 pd=77.5 ps=77.5
xtop topd VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=140 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6  ; ten 10 uA units of the OTA1 top source, cascoded to match its vds

* TAIL GATE
xsrcbn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=42 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58  ; three units to charge the tail gates quickly
xdiodebn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; three 10 uA units of the OTA1 tail

* CASCODE GATES
* Three units each, so the decoupled cascode gates settle within the start-up time.
xsinkc VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiodepc1 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 l=0.38 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sized for 0.35 V across the top sources, repeated because narrow devices shift
xdiodepc2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 l=0.38 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiodepc3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 l=0.38 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrcnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=42 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
xdiodenc1 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sized for 0.3 V across the sinks, repeated because narrow devices shift
xdiodenc2 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiodenc3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMFB REFERENCE REPLICA
* A fifth of an OTA1 half (top source, cascodes, half the tail and a sink) whose gate
* settles where the real sinks balance the currents at VCM, so VCMB tracks every corner.
xreptop reptop VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=140 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6
xrepcasp VCMB VBPC reptop VDD sky130_fd_pr__pfet_01v8 l=0.2 w=19.23 nf=1 ad=5.577 as=5.577 pd=39.04 ps=39.04
xrepin VCMB VCMB reptail reptail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=15.4 nf=1 ad=4.466 as=4.466 pd=31.38 ps=31.38  ; input device copy, so the tail copy sees about the OTA tail's vds
xreptail reptail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrepcasn VCMB VBNC repsink VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=5.77 nf=1 ad=1.673 as=1.673 pd=12.12 ps=12.12
xrepsink repsink VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=37.5 nf=1 ad=10.88 as=10.88 pd=75.58 ps=75.58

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
.ends bias
