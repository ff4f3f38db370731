.subckt sw_top1 A B EN ENB VDD VSS
xn1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 4 x 6 um, with the pfets 101 ohm at VCM at tt and 443 ohm at ss_cold
xn2 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn4 A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2 x 16 um, a third of sw_int1's, whose channel charge reached the plates in a share set by the input; they still conduct where a sampling kick lifts a plate at ss_cold
xp2 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
