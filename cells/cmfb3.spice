.subckt cmfb3 OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS

* SENSE
xsensep CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; 0.2 pF, large against the 0.1 pF tail gate and part of the OTA load for phase margin
csensepb OUTP VSS 6f
xsensen CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
csensenb OUTN VSS 6f

* REFRESH
* As large as the sense capacitors, so a start-up error of the stored level halves every cycle.
xrefp refp refbp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
crefpb refbp VSS 6f
xrefn refn refbn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
crefnb refbn VSS 6f

* HOLD PHASE, REFRESH ACROSS SENSE
xs1pn refbp P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; refresh in the hold phase; 0.5 um left 1.5 % of the output unrestored at the end of P1
xs1pp refbp P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1nn refbn P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1np refbn P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pn refp P1 CMC VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pp refp P1B CMC VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2nn refn P1 CMC VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np refn P1B CMC VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INTEGRATION PHASE, REFRESH FROM VCM AND VCMB
xs3pn refbp P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3pp refbp P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3nn refbn P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3np refbn P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4pn refp P2 VCMB VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4pp refp P2B VCMB VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4nn refn P2 VCMB VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4np refn P2B VCMB VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRING
cwrp refp VSS 2f
cwrn refn VSS 2f
cwrbp refbp VSS 2f
cwrbn refbn VSS 2f
ccmc CMC VSS 3f
.ends cmfb3
