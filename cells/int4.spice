.subckt int4 I3P I3N I4P I4N VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B P2D P2DB CLR CLRB VDD VSS

* SAMPLING CAPACITORS
xcsp tpp bpp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     ; Cs4 = 0.05 pF
xcsn tpn bpn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cbcsp bpp VSS 1.5f                                        ; 3% bottom plate
cbcsn bpn VSS 1.5f

* INTEGRATING CAPACITORS
xcip1 inn I4P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85    ; Ci4 = two Cs4 units, 0.1 pF, gain 0.5
xcip2 inn I4P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 inp I4N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 inp I4N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cbcip I4P VSS 3f
cbcin I4N VSS 3f

* SWITCHES
xs1p I3P bpp P1D P1DB VDD VSS sw_int3      ; samples I3
xs1n I3N bpn P1D P1DB VDD VSS sw_int3
xs2p tpp VCM P1 P1B VDD VSS sw_int3
xs2n tpn VCM P1 P1B VDD VSS sw_int3
xs3p tpp inn P2 P2B VDD VSS sw_int3
xs3n tpn inp P2 P2B VDD VSS sw_int3
xs4p bpp VCM P2D P2DB VDD VSS sw_int3      ; bottom plates to VCM
xs4n bpn VCM P2D P2DB VDD VSS sw_int3

* RESET
* Closed while the second stage is off, so Ci4 starts every session empty. Standard-Vt keeps
* the open pass gates' leakage onto the virtual grounds to tens of fA at ss_hot, nanovolts a
* cycle. With bias2 off the plates float, and near mid-rail at ss_cold both devices of a pass
* gate are barely on, so the outputs are also held at VSS, where the nfets conduct fully.
xmrnp inn CLR I4P VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrpp inn CLRB I4P VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrnn inp CLR I4N VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrpn inp CLRB I4N VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrop I4P CLR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmron I4N CLR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AMPLIFIER
xota inp inn I4P I4N cmc VBP VBPC VBNC VBN VCMB VDD VSS ota3
xcmfb I4P I4N cmc VCM VBN P1 P1B P2 P2B VDD VSS cmfb3

* WIRE LOADS
cwtp tpp VSS 2f
cwtn tpn VSS 2f
cwbp bpp VSS 2f
cwbn bpn VSS 2f
cwip inp VSS 4f                            ; OTA input routing and the strap between the Ci4 units
cwin inn VSS 4f
cwop I4P VSS 1f                            ; strap between the Ci4 bottom plates
cwon I4N VSS 1f
cwclr CLR VSS 2f
cwclrb CLRB VSS 2f
cwcm cmc VSS 2f
.ends int4
