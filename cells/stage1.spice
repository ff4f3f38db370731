.subckt stage1 VDD VSS VINP VINN REFP REFN VCM IBIAS CLK DOUT I2P I2N P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP

* CLOCKS AND BIAS
xclk CLK rst p1 p1b p1d p1db p2 p2b p2d p2db p2l latch P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP VDD VSS clkgen
xbias IBIAS vbp vbpc vbnc vbn vcmb VDD VSS bias

* INTEGRATORS
xint1 VINP VINN cbp cbn i1p i1n VCM vbp vbpc vbnc vbn vcmb p1 p1b p1d p1db p2 p2b VDD VSS int1
xint2 i1p i1n I2P I2N VCM vbp vbpc vbnc vbn vcmb p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS int2

* FEEDFORWARD SUM
xsum enp enn p2l p1 p1b VCM VINP VINN i1p i1n I2P I2N pxp pxn pap pan pbp pbn sp sn rst VDD VSS ffsum
xcap sp sn pxp pxn pap pan pbp pbn VSS ffcap

* QUANTIZER AND DAC
xcmp sp sn latch outp outn VDD VSS comparator
xlat outp outn DOUT VDD VSS srlatch
xdac outp outn p2d REFP REFN cbp cbn enp enn VDD VSS dac

* WIRE LOADS
cwi1p i1p VSS 10f          ; I1 runs to INT2 and the summing array
cwi1n i1n VSS 10f
cwi2p I2P VSS 5f
cwi2n I2N VSS 5f
cwcbp cbp VSS 5f           ; Cs1 bottom plates to the DAC
cwcbn cbn VSS 5f
cwop outp VSS 2f
cwon outn VSS 2f
cwbp vbp VSS 5f            ; bias lines to both OTAs
cwbpc vbpc VSS 5f
cwbnc vbnc VSS 5f
cwbn vbn VSS 5f
cwcmb vcmb VSS 5f
cwp1 p1 VSS 10f              ; clock lines span both integrators
cwp1b p1b VSS 10f
cwp1d p1d VSS 10f
cwp1db p1db VSS 10f
cwp2 p2 VSS 10f
cwp2b p2b VSS 10f
cwp2d p2d VSS 10f
cwp2db p2db VSS 10f
cwp2l p2l VSS 2f
cwlat latch VSS 2f
.ends stage1
