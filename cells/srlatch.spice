.subckt srlatch OUTP OUTN DOUT VDD VSS

* SET SIDE NAND
xm1 q OUTN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 q qb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 q OUTN s1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 s1 qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET SIDE NAND
xm5 qb OUTP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 qb q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 qb OUTP s2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 s2 q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFER
* Three stages from qb, so DOUT follows q.
xm9 d1 qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm10 d1 qb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm11 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm12 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm13 DOUT d2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives 100 fF off the block
xm14 DOUT d2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BALANCING LOAD ON Q
xm15 d3 q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm16 d3 q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends srlatch
