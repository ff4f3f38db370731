.subckt bias IBIAS VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT REFERENCE
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA reference
* TOP SOURCE REFERENCE
xsinkp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasp VBP VBPC topd VDD sky130_fd_pr__pfet_01v8 l=0.2 w=3.846 nf=1 ad=1.115 as=1.115 pd=8.272 ps=8.272
xtop topd VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; one 10 uA unit of the OTA1 top source, cascoded to match its vds

* TAIL GATE
xsrcbn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdiodebn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; one 10 uA unit of the OTA1 tail

* CASCODE GATES
xsinkc VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodepc VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 l=0.38 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sized for 0.35 V across the top sources
xsrcnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdiodenc VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sized for 0.3 V across the sinks

* CMFB REFERENCE REPLICA
* One 26th of an OTA1 half: top source, cascodes, half the tail and a sink whose gate
* settles where the real sinks balance the currents at VCM, so VCMB tracks every corner.
xreptop reptop VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrepcasp VCMB VBPC reptop VDD sky130_fd_pr__pfet_01v8 l=0.2 w=3.846 nf=1 ad=1.115 as=1.115 pd=8.272 ps=8.272
xreptail VCMB VBN VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrepcasn VCMB VBNC repsink VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=1.154 nf=1 ad=0.3346 as=0.3346 pd=2.888 ps=2.888
xrepsink repsink VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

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
crepsink repsink VSS 2f
.ends bias
