.subckt dac OUTP OUTN P2D REFP REFN CBP CBN ENP ENN VDD VSS

* METASTABILITY FILTER
* Each PMOS source sits on the other output, so a decision shows only once the outputs are a PMOS threshold apart.
xm1 decp OUTN OUTP VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 decp OUTN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 decn OUTP OUTN VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 decn OUTP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POSITIVE ENABLE
xm5 spb P2D VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 spb decp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7 spb decp sp1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 sp1 P2D VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 ENP spb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; two switch NMOS gates and the reset logic
xm10 ENP spb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11 enpb ENP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; two 80 um PMOS gates, about 0.55 pF
xm12 enpb ENP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NEGATIVE ENABLE
xm13 snb P2D VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm14 snb decn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm15 snb decn sn1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 sn1 P2D VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm17 ENN snb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; two switch NMOS gates and the reset logic
xm18 ENN snb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm19 ennb ENN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; two 80 um PMOS gates, about 0.55 pF
xm20 ennb ENN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* REFERENCE SWITCHES
* Each switch is 40 um of lvt NMOS and 80 um of lvt PMOS, at most 310 ohm from 0.3 to 1.3 V at ss_cold.
* REFP to CBP on ENP
xm21 REFP ENP CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm22 REFP ENP CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm23 REFP ENP CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm24 REFP ENP CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm25 REFP enpb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm26 REFP enpb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm27 REFP enpb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm28 REFP enpb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* REFN to CBN on ENP
xm29 REFN ENP CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm30 REFN ENP CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm31 REFN ENP CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm32 REFN ENP CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm33 REFN enpb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm34 REFN enpb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm35 REFN enpb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm36 REFN enpb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* REFN to CBP on ENN
xm37 REFN ENN CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm38 REFN ENN CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm39 REFN ENN CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm40 REFN ENN CBP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm41 REFN ennb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm42 REFN ennb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm43 REFN ennb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm44 REFN ennb CBP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* REFP to CBN on ENN
xm45 REFP ENN CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm46 REFP ENN CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm47 REFP ENN CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm48 REFP ENN CBN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm49 REFP ennb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm50 REFP ennb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm51 REFP ennb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm52 REFP ennb CBN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* WIRING
cw1 decp VSS 2f
cw2 decn VSS 2f
cw3 spb VSS 2f
cw4 sp1 VSS 2f
cw5 snb VSS 2f
cw6 sn1 VSS 2f
cw7 enpb VSS 2f
cw8 ennb VSS 2f
cw9 ENP VSS 5f  ; runs to the switches and to ffsum
cw10 ENN VSS 5f  ; runs to the switches and to ffsum
.ends dac
