.subckt knisto VDD VSS VINP VINN REFP REFN VCM IBIAS CLK MODE DOUT DOUT2 EN2

* STAGES
xstage1 VDD VSS VINP VINN REFP REFN VCM IBIAS CLK DOUT i2p i2n p1_tap p1_tap_bar p1d_tap_bar p2_tap p2_tap_bar p2d_tap_bar p2l_tap stage1
xstage2 VDD VSS i2p i2n REFP REFN VCM vbp2 vbpc2 vbnc2 vbn2 vcmb2 p1_2 p1b_2 p1d_2 p1db_2 p2_2 p2b_2 p2d_2 p2db_2 p2l_2 latch2 rst2 DOUT2 clr2 clrb2 stage2

* SECOND-STAGE CLOCKS AND BIAS
xclk2 CLK MODE rst2 p1_tap p1_tap_bar p1d_tap_bar p2_tap p2_tap_bar p2d_tap_bar p2l_tap EN2 p1_2 p1b_2 p1d_2 p1db_2 p2_2 p2b_2 p2d_2 p2db_2 p2l_2 latch2 bias2_on clr2 clrb2 VDD VSS clkgen2
xbias2 IBIAS bias2_on vbp2 vbpc2 vbnc2 vbn2 vcmb2 VDD VSS bias2        ; its mirror gate is the IBIAS net

* WIRE LOADS
cwi2p i2p VSS 10f          ; I2 runs across to INT3 and the second summing array
cwi2n i2n VSS 10f
cwrst2 rst2 VSS 10f        ; route back to the clock generator
cwbp vbp2 VSS 5f           ; second-stage bias lines from the bias block
cwbpc vbpc2 VSS 5f
cwbnc vbnc2 VSS 5f
cwbn vbn2 VSS 5f
cwcmb vcmb2 VSS 5f
cwbias2on bias2_on VSS 5f      ; enable route to bias2
cwclr2 clr2 VSS 10f            ; integrator reset route to the second stage
cwclrb2 clrb2 VSS 10f
.ends knisto
