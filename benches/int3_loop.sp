Knisto INT3 loop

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

* The CMFB is referred to bias2's VBN, as in int3, from an identical copy of the amp's bias.
.subckt sense outp outn cmc vcm vbn1 p1 p1b p2 p2b vdd vss
ibias vss ibias 10u
rbias ibias vss 10meg
xbias ibias nbp nbpc nbnc nbn ncmb vdd vss bias
xbias2 ibias vdd vbp vbpc vbnc vbn vcmb vdd vss bias2
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cmfb3
.ends sense

* NEXT STAGE: Cs4 through its two switches, second summing array's I3 plates
* The switches stand at sw_int3's 1.2 kohm at mid-rail, ss_cold.
.subckt nextstage outp outn vcm
xcs4p c4tp c4bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cc4bp c4bp 0 3.5f
rs4bp outp c4bp 1.2k
rs4tp c4tp vcm 1.2k
cc4tp c4tp 0 2f
xcs4n c4tn c4bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cc4bn c4bn 0 3.5f
rs4bn outn c4bn 1.2k
rs4tn c4tn vcm 1.2k
cc4tn c4tn 0 2f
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
.param ci_side=9.8485          ; two of these make the 0.4 pF of the four Cs3 units of int3
.param ci_wire=15f           ; 3% bottom plate and the straps of the four units in int3
.param cs_side=6.92            ; Cs3, 0.1 pF
.param cs_wire=3f
.param ct_load=2f
.param vstep=0.4               ; bottom-plate swing of the largest P2 step, a 0.4 V output step

.include loop_fixture.inc
.include loop_margin.inc
.end
