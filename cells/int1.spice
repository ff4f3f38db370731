.subckt int1 VINP VINN CBP CBN I1P I1N VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B VDD VSS

* SAMPLING CAPACITORS
xcsp tpp CBP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   ; Cs1 = 0.5 pF, kT/C at -93 dBFS
xcsn tpn CBN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbcsp CBP VSS 15f                                         ; 3% bottom plate
cbcsn CBN VSS 15f
xctp tpp VSS sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9       ; 0.2 pF on each top plate, so the switch charge left there does not divide by the input switch's resistance
xctn tpn VSS sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* INTEGRATING CAPACITORS
xcip1 inn I1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  ; Ci1 = two Cs1 units, 1.0 pF, gain 0.5
xcip2 inn I1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 inp I1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 inp I1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbcip I1P VSS 30f                                         ; 3% bottom plate
cbcin I1N VSS 30f

* SWITCHES
xs1p VINP CBP P1D P1DB VDD VSS sw_int1     ; bottom-plate sampling
xs1n VINN CBN P1D P1DB VDD VSS sw_int1
xs2p tpp VCM P1 P1B VDD VSS sw_top1        ; top plates to VCM
xs2n tpn VCM P1 P1B VDD VSS sw_top1
xs3p tpp inn P2 P2B VDD VSS sw_int1        ; positive side into INN, so I1 gains +0.5 (X - Y)
xs3n tpn inp P2 P2B VDD VSS sw_int1

* AMPLIFIER
xota inp inn I1P I1N cmc VBP VBPC VBNC VBN VCMB VDD VSS ota1
xcmfb I1P I1N cmc VCM VBN P1 P1B P2 P2B VDD VSS cmfb1           ; the CMFB tail device is referred to VBN

* WIRE LOADS
cwtp tpp VSS 2f
cwtn tpn VSS 2f
cwip inp VSS 7f                            ; OTA input routing and the strap between the Ci1 units
cwin inn VSS 7f
cwop I1P VSS 2f                            ; strap between the Ci1 bottom plates
cwon I1N VSS 2f
cwcm cmc VSS 2f
.ends int1
