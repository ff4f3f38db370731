.subckt ota1 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT PAIR AND TAIL
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=208 nf=1 ad=60.32 as=60.32 pd=416.6 ps=416.6  ; fixed half of the tail
xtailcm tail CMC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=208 nf=1 ad=60.32 as=60.32 pd=416.6 ps=416.6  ; CMFB half, its gm keeps the output common mode within a few mV of VCM
xinp foldn INP tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; 3.8 mS at ss_hot, body on its source in an isolated p-well so the tail keeps its headroom at ss_cold
xinn foldp INN tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* PMOS SOURCES AND CASCODES
xtopp foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=728 nf=1 ad=211.1 as=211.1 pd=1457 ps=1457  ; L=2 for flicker, 520 uA at 0.18 V vdsat
xtopn foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=728 nf=1 ad=211.1 as=211.1 pd=1457 ps=1457
xpcp OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 l=0.2 w=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6  ; short to keep the fold-node pole high
xpcn OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 l=0.2 w=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6

* NMOS CASCODES AND SINKS
xncp OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; L=0.3 for output resistance
xncn OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsinkp sinkp VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=195 nf=1 ad=56.55 as=56.55 pd=390.6 ps=390.6  ; L=4 for flicker, gate on the replica bias
xsinkn sinkn VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=195 nf=1 ad=56.55 as=56.55 pd=390.6 ps=390.6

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
.ends ota1
