.subckt ota2 INP INN OUTP OUTN CMC VBP VBPC VBNC VBN VCMB VDD VSS

* INPUT PAIR AND TAIL
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=93.5 nf=1 ad=27.115 as=27.115 pd=187.58 ps=187.58  ; half of OTA1, its errors are divided by INT1's gain in band
xtailcm tail CMC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=104 nf=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
xinp foldn INP tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn foldp INN tail tail sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS SOURCES AND CASCODES
* Half of OTA1 throughout, with each top source split in two like OTA1's.
xtopp foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=275 nf=1 ad=79.75 as=79.75 pd=550.58 ps=550.58
xtopp2 foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=275 nf=1 ad=79.75 as=79.75 pd=550.58 ps=550.58
xtopn foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=275 nf=1 ad=79.75 as=79.75 pd=550.58 ps=550.58
xtopn2 foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=275 nf=1 ad=79.75 as=79.75 pd=550.58 ps=550.58
xpcp OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8 l=0.2 w=125 nf=1 ad=36.25 as=36.25 pd=250.58 ps=250.58
xpcn OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8 l=0.2 w=125 nf=1 ad=36.25 as=36.25 pd=250.58 ps=250.58

* NMOS CASCODES AND SINKS
xncp OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xncn OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xsinkp sinkp VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=325 nf=1 ad=94.25 as=94.25 pd=650.58 ps=650.58
xsinkn sinkn VCMB VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=325 nf=1 ad=94.25 as=94.25 pd=650.58 ps=650.58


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
