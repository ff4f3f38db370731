Knisto INT1 loop

* DEVICE UNDER TEST
.subckt amp inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss
xota inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss ota1
.ends amp

.subckt sense outp outn cmc vcm vcmb p1 p1b p2 p2b vdd vss
xcmfb outp outn cmc vcm vcmb p1 p1b p2 p2b vdd vss cmfb1
.ends sense

* NEXT STAGE: Cs2 through its two switches, summing-network I1 plates
.subckt nextstage outp outn vcm
xcs2p c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
cc2bp c2bp 0 7.5f
rs2bp outp c2bp 350
rs2tp c2tp vcm 350
xcs2n c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
cc2bn c2bn 0 7.5f
rs2bn outn c2bn 350
rs2tn c2tn vcm 350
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
.param ci_side=15.58           ; each Ci1 is two of these, 1.0 pF
.param ci_wire=32f           ; 3% bottom plate and the strap between the units
.param cs_side=15.58           ; Cs1, 0.5 pF
.param cs_wire=15f
.param ct_load=204f            ; top plate: its 0.2 pF MIM and wiring
.param vstep=0.5               ; bottom-plate swing of the largest P2 step, a 1.0 V output step

.include loop_fixture.inc
.include loop_margin.inc
.end
