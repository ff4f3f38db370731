.subckt sw_int3 A B EN ENB VDD VSS
xn1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half of sw_int2, so Cs3 and its P2 switch leave a pole above 1.3 GHz at ss_cold
xp1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2 x 12 um, 1.17 kohm with the nfet at mid-rail, ss_cold
xp2 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
