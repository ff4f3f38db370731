.subckt sw_int2 A B EN ENB VDD VSS
xn1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half of sw_int1
xn2 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half of sw_int1, about 640 ohm at mid-rail, ss_cold
xp2 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
