.subckt ffsum ENP ENN P2L P1 P1B VCM XP XN AP AN BP BN PXP PXN PAP PAN PBP PBN SP SN RST VDD VSS

* RESET LOGIC
xm1 r1 ENP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; three in series
xm2 r2 ENN r1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 rstn P2L r2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 rstn ENP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 rstn ENN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 rstn P2L VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 RST rstn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; switch NMOS gates and the clock generator
xm8 RST rstn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; switch PMOS gates, about 0.4 pF
xm10 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT PLATES TO SOURCES ON P1
xm11 XP P1 PXP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; one unit plate
xm12 XP P1B PXP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 XN P1 PXN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 XN P1B PXN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm15 AP P1 PAP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; four unit plates
xm16 AP P1B PAP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm17 AN P1 PAN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm18 AN P1B PAN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm19 BP P1 PBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm20 BP P1B PBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm21 BN P1 PBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm22 BN P1B PBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PLATES TO VCM ON RST
xm23 VCM RST PXP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm24 VCM rstb PXP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm25 VCM RST PXN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26 VCM rstb PXN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm27 VCM RST PAP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm28 VCM rstb PAP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm29 VCM RST PAN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm30 VCM rstb PAN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm31 VCM RST PBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm32 VCM rstb PBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm33 VCM RST PBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm34 VCM rstb PBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SUMMING NODES TO VCM ON RST
xm35 VCM RST SP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 0.25 pF node, must recover from 0 V within a short P2L
xm36 VCM rstb SP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm37 VCM RST SN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm38 VCM rstb SN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRING
cw1 r1 VSS 2f
cw2 r2 VSS 2f
cw3 rstn VSS 2f
cw4 rstb VSS 2f
cw5 RST VSS 10f  ; route back to the clock generator
.ends ffsum
