* The cells of a test bench
* comparator, extracted by Magic
.subckt comparator INP INN LATCH OUTP OUTN VDD VSS
X0 tail LATCH VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
.ends comparator

* ota1
.subckt ota1 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS
.ends ota1
