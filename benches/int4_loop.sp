Knisto INT4 loop

* DEVICE UNDER TEST
* The fixture feeds every OTA from the first stage's bias. The second-stage OTA runs on its own
* bias2 (EN2 high), mirrored from the diode of a bias cell as in the circuit, and the fixture's
* lines are left unused.
.subckt amp inp inn outp outn cmc vbp1 vbpc1 vbnc1 vbn1 vcmb1 vdd vss
ibias vss ibias 10u
rbias ibias vss 10meg
xbias ibias nbp nbpc nbnc nbn ncmb vdd vss bias
xbias2 ibias vdd vbp vbpc vbnc vbn vcmb vdd vss bias2
xota inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss ota3
.ends amp

* The CMFB is referred to bias2's VBN, as in int4, from an identical copy of the amp's bias.
.subckt sense outp outn cmc vcm vbn1 p1 p1b p2 p2b vdd vss
ibias vss ibias 10u
rbias ibias vss 10meg
xbias ibias nbp nbpc nbnc nbn ncmb vdd vss bias
xbias2 ibias vdd vbp vbpc vbnc vbn vcmb vdd vss bias2
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cmfb3
.ends sense

* NEXT STAGE: second summing array's I4 plates
.subckt nextstage outp outn vcm
rffp outp ffp 350
xff0p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff1p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff2p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff3p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff4p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff5p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff6p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff7p vcm ffp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
cffp ffp 0 6f
rffn outn ffn 350
xff0n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff1n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff2n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff3n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff4n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff5n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff6n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xff7n vcm ffn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
cffn ffn 0 6f
.ends nextstage

* CAPACITORS AND STEP SIZE
.param ci_side=4.85            ; each Ci4 is two of these, 0.1 pF
.param ci_wire=4f            ; 3% bottom plate and the strap between the units
.param cs_side=4.85            ; Cs4, 0.05 pF
.param cs_wire=1.5f
.param ct_load=2f
.param vstep=0.17              ; bottom-plate swing of the largest P2 step, a 0.34 V output step

.include loop_fixture.inc
.include loop_margin.inc
.end
