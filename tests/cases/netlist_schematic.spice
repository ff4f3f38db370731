* The cells of a test bench
* comparator
.subckt comparator INP INN LATCH OUTP OUTN VDD VSS
xtail tail LATCH VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comparator
