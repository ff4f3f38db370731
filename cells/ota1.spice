.subckt ota1 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT PAIR AND TAIL
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=187 nf=1 ad=54.23 as=54.23 pd=374.58 ps=374.58  ; fixed half of the tail, a tenth under its replica copy to centre the output common mode
xtailcm tail CMC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=208 nf=1 ad=60.32 as=60.32 pd=416.58 ps=416.58  ; CMFB half, its gm keeps the output common mode within a few mV of VCM
xinp foldn INP tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  ; 3.3 mS at ss_hot, narrow to keep the hold-phase crossover low, body on its source in an isolated p-well so the tail keeps its headroom at ss_cold
xinn foldp INN tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* PMOS SOURCES AND CASCODES
* Each top source is two devices because the model has no bin for one this wide.
xtopp foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=550 nf=1 ad=159.5 as=159.5 pd=1100.58 ps=1100.58  ; L=2 for flicker, 0.17 V vdsat at ss_hot
xtopp2 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=550 nf=1 ad=159.5 as=159.5 pd=1100.58 ps=1100.58
xtopn foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=550 nf=1 ad=159.5 as=159.5 pd=1100.58 ps=1100.58
xtopn2 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=550 nf=1 ad=159.5 as=159.5 pd=1100.58 ps=1100.58
xpcp OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 l=0.2 w=250 nf=1 ad=72.5 as=72.5 pd=500.58 ps=500.58  ; short to keep the fold-node pole high, wide for 0.11 V vdsat at ss_hot
xpcn OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 l=0.2 w=250 nf=1 ad=72.5 as=72.5 pd=500.58 ps=500.58

* NMOS CASCODES AND SINKS
xncp OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=90 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58  ; L=0.3 for output resistance, 0.1 V vdsat at ss_hot
xncn OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=90 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsinkp sinkp VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=650 nf=1 ad=188.5 as=188.5 pd=1300.58 ps=1300.58  ; L=4 for flicker, gate on the replica bias, wide for 0.14 V vdsat at ss_hot
xsinkn sinkn VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=650 nf=1 ad=188.5 as=188.5 pd=1300.58 ps=1300.58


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
