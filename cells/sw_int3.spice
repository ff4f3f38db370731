.subckt sw_int3 A B EN ENB VDD VSS
xn1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sized to Cs3, 2.05 kohm with the pfets at mid-rail, ss_cold, a pole at 0.78 GHz
xp1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 x 8 um, four times the nfet as in sw_int2
xp2 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
