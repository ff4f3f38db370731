.subckt stage2 VDD VSS I2P I2N REFP REFN VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B P2D P2DB P2L LATCH RST DOUT2 CLR CLRB

* INTEGRATORS
xint3 I2P I2N cbp cbn i3p i3n VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B CLR CLRB VDD VSS int3
xint4 i3p i3n i4p i4n VCM VBP VBPC VBNC VBN VCMB P1 P1B P1D P1DB P2 P2B P2D P2DB CLR CLRB VDD VSS int4

* FEEDFORWARD SUM
* The four-unit plate switches of ffsum also serve the 8-unit plates. At ss_cold they reach 2.6 kohm,
* a 0.54 ns time constant with 8 units (ron bench), so 0.1 % settles in 3.8 ns of P1.
xsum enp enn P2L P1 P1B VCM I2P I2N i3p i3n i4p i4n pxp pxn pap pan pbp pbn sp sn RST VDD VSS ffsum
xcap sp sn pxp pxn pap pan pbp pbn VSS ffcap2

* QUANTIZER AND DAC
xcmp sp sn LATCH outp outn VDD VSS comparator
xlat outp outn DOUT2 VDD VSS srlatch
xdac outp outn P2D REFP REFN cbp cbn enp enn VDD VSS dac

* WIRE LOADS
cwi3p i3p VSS 10f          ; I3 runs to INT4 and the summing array
cwi3n i3n VSS 10f
cwi4p i4p VSS 5f
cwi4n i4n VSS 5f
cwcbp cbp VSS 5f           ; Cs3 bottom plates to the DAC
cwcbn cbn VSS 5f
cwop outp VSS 2f
cwon outn VSS 2f
cwbp VBP VSS 5f            ; bias lines to both OTAs
cwbpc VBPC VSS 5f
cwbnc VBNC VSS 5f
cwbn VBN VSS 5f
cwcmb VCMB VSS 5f
cwp1 P1 VSS 10f            ; clock lines span both integrators
cwp1b P1B VSS 10f
cwp1d P1D VSS 10f
cwp1db P1DB VSS 10f
cwp2 P2 VSS 10f
cwp2b P2B VSS 10f
cwp2d P2D VSS 10f
cwp2db P2DB VSS 10f
cwp2l P2L VSS 2f
cwlat LATCH VSS 2f
cwclr CLR VSS 5f            ; integrator reset to both integrators
cwclrb CLRB VSS 5f
.ends stage2
