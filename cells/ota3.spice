.subckt ota3 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT PAIR AND TAIL
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=31.17 nf=1 ad=9.039 as=9.039 pd=62.92 ps=62.92  ; a third of OTA2, sized to the second stage's loads and its 0.3 mW
xtailcm tail CMC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=34.67 nf=1 ad=10.054 as=10.054 pd=69.92 ps=69.92
xinp foldn INP tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=13.33 nf=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
xinn foldp INN tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=13.33 nf=1 ad=3.866 as=3.866 pd=27.24 ps=27.24

* PMOS SOURCES AND CASCODES
* A third of OTA2 throughout, at the current densities that bias2 copies.
xtopp foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=91.67 nf=1 ad=26.584 as=26.584 pd=183.92 ps=183.92
xtopp2 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=91.67 nf=1 ad=26.584 as=26.584 pd=183.92 ps=183.92
xtopn foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=91.67 nf=1 ad=26.584 as=26.584 pd=183.92 ps=183.92
xtopn2 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=91.67 nf=1 ad=26.584 as=26.584 pd=183.92 ps=183.92
xpcp OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 l=0.2 w=41.67 nf=1 ad=12.084 as=12.084 pd=83.92 ps=83.92
xpcn OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 l=0.2 w=41.67 nf=1 ad=12.084 as=12.084 pd=83.92 ps=83.92

* NMOS CASCODES AND SINKS
xncp OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xncn OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkp sinkp VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=108.33 nf=1 ad=31.416 as=31.416 pd=217.24 ps=217.24
xsinkn sinkn VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=108.33 nf=1 ad=31.416 as=31.416 pd=217.24 ps=217.24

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
