.subckt int3 VINP VINN CBP CBN I3P I3N VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B VDD VSS

* SAMPLING CAPACITORS
xcsp tpp CBP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92     ; Cs3 = 0.1 pF, its noise reaches the output 23 dB down
xcsn tpn CBN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cbcsp CBP VSS 3f                                          ; 3% bottom plate
cbcsn CBN VSS 3f

* INTEGRATING CAPACITORS
xcip inn I3P sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99   ; Ci3 = 0.4 pF, gain 0.25
xcin inp I3N sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
cbcip I3P VSS 12f
cbcin I3N VSS 12f

* SWITCHES
xs1p VINP CBP P1D P1DB VDD VSS sw_int3     ; bottom-plate sampling of I2
xs1n VINN CBN P1D P1DB VDD VSS sw_int3
xs2p tpp VCM P1 P1B VDD VSS sw_int3
xs2n tpn VCM P1 P1B VDD VSS sw_int3
xs3p tpp inn P2 P2B VDD VSS sw_int3
xs3n tpn inp P2 P2B VDD VSS sw_int3

* AMPLIFIER
xota inp inn I3P I3N cmc VBP VBPC VBNC VBN VCMB VDD VSS ota3
xcmfb I3P I3N cmc VCM VBN P1 P1B P2 P2B VDD VSS cmfb3

* WIRE LOADS
cwtp tpp VSS 2f
cwtn tpn VSS 2f
cwip inp VSS 3f                            ; OTA input routing
cwin inn VSS 3f
cwcm cmc VSS 2f
.ends int3
