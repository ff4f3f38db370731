Knisto INT2 loop

* DEVICE UNDER TEST
.subckt amp inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss
xota inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss ota2
.ends amp

.subckt sense outp outn cmc vcm vcmb p1 p1b p2 p2b vdd vss
xcmfb outp outn cmc vcm vcmb p1 p1b p2 p2b vdd vss cmfb2
.ends sense

* NEXT STAGE: summing-network I2 plates
.subckt nextstage outp outn vcm
rffp outp ffp 350
xff0p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff1p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff2p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff3p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
cffp ffp 0 3f
rffn outn ffn 350
xff0n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff1n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff2n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
xff3n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
cffn ffn 0 3f
.ends nextstage

* CAPACITORS AND STEP SIZE
.param ci_side=11.02           ; each Ci2 is two of these, 0.5 pF
.param ci_wire=17f           ; 3% bottom plate and the strap between the units
.param cs_side=11.02           ; Cs2, 0.25 pF
.param cs_wire=7.51f
.param ct_load=2f
.param vstep=0.25              ; bottom-plate swing of the largest P2 step, a 0.5 V output step

.include loop_fixture.inc
.include loop_margin.inc
.end
