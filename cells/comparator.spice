.subckt comparator INP INN LATCH OUTP OUTN VDD VSS

* INPUT PAIR
xtail tail LATCH VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; sets the regeneration current
xm1 dn INP tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt for headroom at VCM = 0.81 V
xm2 dp INN tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt for headroom at VCM = 0.81 V

* REGENERATION
xm3 on op dn VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 op on dp VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 on op VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 op on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
xm7 on LATCH VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 op LATCH VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 dn LATCH VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the pair drains so no memory is left
xm10 dp LATCH VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the pair drains so no memory is left

* OUTPUT BUFFERS
xm11 onb on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; small to keep the latch nodes light
xm12 onb on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm13 OUTN onb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; drives the SR latch and the DAC filter
xm14 OUTN onb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm15 opb op VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm16 opb op VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm17 OUTP opb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm18 OUTP opb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends comparator
