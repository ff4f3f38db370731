.subckt bias2 IBIAS EN2 VBP VBPC VBNC VBN VCMB VDD VSS

* ENABLE
xinvp en2b EN2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn en2b EN2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbp VBP EN2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; off: PMOS gates to VDD
xoffbpc VBPC EN2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbn VBN en2b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off: NMOS gates to VSS
xoffbnc VBNC en2b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcmb VCMB en2b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP SOURCE REFERENCE
* The mirrors from IBIAS are switched at their drains, so the first stage's diode sees gates only
* and the mirror ratio does not depend on a switch resistance.
xsinkp sinkpd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; two 10 uA units, VBP settles on its 2.6 pF within 150 ns
xenp VBP EN2 sinkpd VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasp VBP VBPC topd VDD sky130_fd_pr__pfet_01v8 l=0.2 w=18.6 nf=1 ad=5.394 as=5.394 pd=37.78 ps=37.78
xtop topd VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=22.82 nf=1 ad=6.6178 as=6.6178 pd=46.22 ps=46.22  ; two units at the OTA1 top source density, L as in ota3

* TAIL GATE
xsrcbn VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=11.4 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; one unit
xdiodebn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one 10 uA unit of the OTA1 tail density

* PMOS CASCODE GATE
* One unit of the triode-replica column of bias. A third of its triode device gave VBPC 23 mV
* high (narrow-width threshold), so it is 2.55 um, which matches bias within 5 mV at every corner.
xsinkc sinkcd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenc VBPC EN2 sinkcd VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpccas VBPC VBPC pcx VDD sky130_fd_pr__pfet_01v8 l=0.2 w=9.27 nf=1 ad=2.6883 as=2.6883 pd=19.12 ps=19.12
xpctop pcx VBPC VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2.55 nf=1 ad=0.7395 as=0.7395 pd=5.68 ps=5.68

* NMOS CASCODE GATE
xsrcnc VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=11.4 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38  ; one unit
xnccas VBNC VBNC ncx VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=3.33 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xncsink ncx VBNC VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=5.33 nf=1 ad=1.5457 as=1.5457 pd=11.24 ps=11.24  ; trimmed from 5 um, VBNC within 7 mV of bias's

* CMFB REFERENCE REPLICA
* The replica of bias scaled to about 16 uA, with the top source and sink at the lengths of ota3:
* half of the first cut's 33 uA, for WCDMA-mode power. VCMB carries the folding-sink gates and the
* refresh capacitors of cmfb3, and the start-up rows held at the lower current. Halving every
* width raised VCMB by 3.8 mV at tt (narrow-width threshold of the cascode), so the sink is
* trimmed back.
xreptop reptop VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=17.2 nf=1 ad=4.988 as=4.988 pd=34.98 ps=34.98
xrepcasp VCMB VBPC reptop VDD sky130_fd_pr__pfet_01v8 l=0.2 w=15.1 nf=1 ad=4.379 as=4.379 pd=30.78 ps=30.78
xrepin VCMB VCMB reptail reptail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xreptail reptail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepcasn VCMB VBNC repsink VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=2.815 nf=1 ad=0.8163 as=0.8163 pd=6.21 ps=6.21
xrepsink repsink VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  ; a little over half, VCMB within 1.1 mV of the 33 uA replica's at tt and ss_cold

* DECOUPLING
xdecp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; PMOS gates ride on VDD for supply rejection
xdecpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cdecpb VDD VSS 12f
xdecnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xdecn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xdeccm VCMB VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* WIRING
cen2b en2b VSS 2f
csinkpd sinkpd VSS 2f
ctopd topd VSS 2f
csinkcd sinkcd VSS 2f
cpcx pcx VSS 2f
cncx ncx VSS 2f
creptop reptop VSS 2f
creptail reptail VSS 2f
crepsink repsink VSS 2f
.ends bias2
