.subckt ota3 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT PAIR AND TAIL
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=28.05 nf=1 ad=8.1345 as=8.1345 pd=56.68 ps=56.68  ; 0.3 of OTA2, which keeps both OTAs and bias2 within 0.8 mW
xtailcm tail CMC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=31.2 nf=1 ad=9.048 as=9.048 pd=62.98 ps=62.98
xinp foldn INP tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn foldp INN tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS SOURCES AND CASCODES
* 0.3 of OTA2 throughout, at the current densities that bias2 copies. The top sources (L = 1 um)
* and sinks (L = 2 um) are half as long as OTA2's, so their gates load bias2 four times less and
* the second stage starts within its 40 cycles. Their extra flicker noise is shaped by the cascade.
xtopp foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=41.25 nf=1 ad=11.9625 as=11.9625 pd=83.08 ps=83.08
xtopp2 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=41.25 nf=1 ad=11.9625 as=11.9625 pd=83.08 ps=83.08
xtopn foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=41.25 nf=1 ad=11.9625 as=11.9625 pd=83.08 ps=83.08
xtopn2 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=41.25 nf=1 ad=11.9625 as=11.9625 pd=83.08 ps=83.08
xpcp OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 l=0.2 w=37.5 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
xpcn OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 l=0.2 w=37.5 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58

* NMOS CASCODES AND SINKS
xncp OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xncn OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xsinkp sinkp VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=48.75 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
xsinkn sinkn VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=48.75 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08

* WIRING
cfoldp foldp VSS 2f
cfoldn foldn VSS 2f
csinkp sinkp VSS 2f
csinkn sinkn VSS 2f
ctail tail VSS 2f
cinp INP VSS 4f
cinn INN VSS 4f
coutp OUTP VSS 3f
coutn OUTN VSS 3f
ccmc CMC VSS 3f
.ends ota3
