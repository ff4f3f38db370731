.subckt int3 VINP VINN CBP CBN I3P I3N VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS

* SAMPLING CAPACITORS
xcsp tpp CBP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92     ; Cs3 = 0.1 pF, its noise reaches the output 23 dB down
xcsn tpn CBN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cbcsp CBP VSS 3f                                          ; 3% bottom plate
cbcsn CBN VSS 3f

* INTEGRATING CAPACITORS
xcip1 inn I3P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    ; Ci3 = four Cs3 units, 0.4 pF, gain 0.25
xcip2 inn I3P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip3 inn I3P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip4 inn I3P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin1 inp I3N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin2 inp I3N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin3 inp I3N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin4 inp I3N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cbcip I3P VSS 12f                                         ; 3% bottom plate
cbcin I3N VSS 12f

* SWITCHES
xs1p VINP CBP P1D P1DB VDD VSS sw_int3     ; bottom-plate sampling of I2
xs1n VINN CBN P1D P1DB VDD VSS sw_int3
xs2p tpp VCM P1 P1B VDD VSS sw_int3
xs2n tpn VCM P1 P1B VDD VSS sw_int3
xs3p tpp inn P2 P2B VDD VSS sw_int3
xs3n tpn inp P2 P2B VDD VSS sw_int3

* RESET
* Closed while the second stage is off, so Ci3 starts every session empty. Standard-Vt keeps
* the open pass gates' leakage onto the virtual grounds to tens of fA at ss_hot, nanovolts a
* cycle. With bias2 off the plates float, and near mid-rail at ss_cold both devices of a pass
* gate are barely on, so the outputs are also held at VSS, where the nfets conduct fully.
xmrnp inn CLR I3P VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrpp inn CLRB I3P VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrnn inp CLR I3N VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrpn inp CLRB I3N VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrop I3P CLR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmron I3N CLR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AMPLIFIER
xota inp inn I3P I3N cmc VBP VBPC VBNC VBN VCMB VDD VSS ota3
xcmfb I3P I3N cmc VCM VBN P1 P1B P2 P2B VDD VSS cmfb3

* WIRE LOADS
cwtp tpp VSS 2f
cwtn tpn VSS 2f
cwip inp VSS 6f                            ; OTA input routing and the straps between the Ci3 units
cwin inn VSS 6f
cwop I3P VSS 3f                            ; straps between the Ci3 bottom plates
cwon I3N VSS 3f
cwclr CLR VSS 2f
cwclrb CLRB VSS 2f
cwcm cmc VSS 2f
.ends int3
