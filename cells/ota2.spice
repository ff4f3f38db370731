.subckt ota2 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT PAIR AND TAIL
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=104 nf=1 ad=30.16 as=30.16 pd=208.6 ps=208.6  ; fixed half of the tail
xtailcm tail CMC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=104 nf=1 ad=30.16 as=30.16 pd=208.6 ps=208.6  ; CMFB half, its gm keeps the output common mode within a few mV of VCM
xinp foldn INP tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn foldp INN tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS SOURCES AND CASCODES
xtopp foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=364 nf=1 ad=105.6 as=105.6 pd=728.6 ps=728.6
xtopn foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=364 nf=1 ad=105.6 as=105.6 pd=728.6 ps=728.6
xpcp OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 l=0.2 w=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpcn OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 l=0.2 w=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* NMOS CASCODES AND SINKS
xncp OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xncn OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkp sinkp VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=97.5 nf=1 ad=28.27 as=28.27 pd=195.6 ps=195.6
xsinkn sinkn VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=97.5 nf=1 ad=28.27 as=28.27 pd=195.6 ps=195.6

* WIRING
cfoldp foldp VSS 2f
cfoldn foldn VSS 2f
csinkp sinkp VSS 2f
csinkn sinkn VSS 2f
ctail tail VSS 2f
cinp INP VSS 10f
cinn INN VSS 10f
coutp OUTP VSS 5f
coutn OUTN VSS 5f
ccmc CMC VSS 5f
.ends ota2
