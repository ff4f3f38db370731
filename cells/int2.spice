.subckt int2 I1P I1N I2P I2N VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* SAMPLING CAPACITORS
xcsp tpp bpp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   ; Cs2 = 0.25 pF, its noise is shaped by the loop
xcsn tpn bpn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cbcsp bpp VSS 7.5f                                        ; 3% bottom plate
cbcsn bpn VSS 7.5f

* INTEGRATING CAPACITORS
xcip1 inn I2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  ; Ci2 = two Cs2 units, 0.5 pF, gain 0.5
xcip2 inn I2P sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 inp I2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 inp I2N sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cbcip I2P VSS 15f
cbcin I2N VSS 15f

* SWITCHES
xs1p I1P bpp P1D P1DB VDD VSS sw_int2      ; samples I1
xs1n I1N bpn P1D P1DB VDD VSS sw_int2
xs2p tpp VCM P1 P1B VDD VSS sw_int2
xs2n tpn VCM P1 P1B VDD VSS sw_int2
xs3p tpp inn P2 P2B VDD VSS sw_int2
xs3n tpn inp P2 P2B VDD VSS sw_int2
xs4p bpp VCM P2D P2DB VDD VSS sw_int2      ; bottom plates to VCM
xs4n bpn VCM P2D P2DB VDD VSS sw_int2

* AMPLIFIER
xota inp inn I2P I2N cmc VBP VBPC VBNC VBN VCMB VDD VSS ota2
xcmfb I2P I2N cmc VCM VBN P1 P1B P2 P2B VDD VSS cmfb2

* WIRE LOADS
cwtp tpp VSS 2f
cwtn tpn VSS 2f
cwbp bpp VSS 2f
cwbn bpn VSS 2f
cwip inp VSS 7f                            ; OTA input routing and the strap between the Ci2 units
cwin inn VSS 7f
cwop I2P VSS 2f                            ; strap between the Ci2 bottom plates
cwon I2N VSS 2f
cwcm cmc VSS 2f
.ends int2
