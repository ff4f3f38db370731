.subckt int4 I3P I3N I4P I4N VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* SAMPLING CAPACITORS
xcsp tpp bpp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     ; Cs4 = 0.05 pF
xcsn tpn bpn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cbcsp bpp VSS 1.5f                                        ; 3% bottom plate
cbcsn bpn VSS 1.5f

* INTEGRATING CAPACITORS
xcip inn I4P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92     ; Ci4 = 0.1 pF, gain 0.5
xcin inp I4N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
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

* AMPLIFIER
xota inp inn I4P I4N cmc VBP VBPC VBNC VBN VCMB VDD VSS ota3
xcmfb I4P I4N cmc VCM VBN P1 P1B P2 P2B VDD VSS cmfb3

* WIRE LOADS
cwtp tpp VSS 2f
cwtn tpn VSS 2f
cwbp bpp VSS 2f
cwbn bpn VSS 2f
cwip inp VSS 3f
cwin inn VSS 3f
cwcm cmc VSS 2f
.ends int4
