.subckt clkgen CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB P2L LATCH P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP VDD VSS

* INPUT
xmn1 clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock buffer
xmp1 clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock buffer
xmn2 clock clock_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock buffer
xmp2 clock clock_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock buffer
xmn3 reset_bar RST VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ RST inverter
xmp3 reset_bar RST VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ RST inverter

* PHASE GATES
* P1 waits for P2D and RST to fall, P2 waits for P1D.
xmn4 p1_off_stack1 clock VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1 gate
xmn5 p1_off_stack2 P2DB p1_off_stack1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1 gate
xmn6 p1_off reset_bar p1_off_stack2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1 gate
xmp4 p1_off clock VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1 gate
xmp5 p1_off P2DB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1 gate
xmp6 p1_off reset_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1 gate
xmn7 p2_off_stack1 clock_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 gate
xmn8 p2_off P1DB p2_off_stack1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 gate
xmp7 p2_off clock_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P2 gate
xmp8 p2_off P1DB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P2 gate

* DELAYED COPIES
xmn9 p1_lag1 p1_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage, keeps the delayed fall 0.13 ns late at ff_cold
xmp9 p1_lag1 p1_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage, keeps the delayed fall 0.13 ns late at ff_cold
xmn10 p1_lag2 p1_lag1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage
xmp10 p1_lag2 p1_lag1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage
xmn11 p1_lag3 p1_lag2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage
xmp11 p1_lag3 p1_lag2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage
xmn12 p1_lag4 p1_lag3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage
xmp12 p1_lag4 p1_lag3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage
xmn13 p2_lag1 p2_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage, keeps the delayed fall 0.13 ns late at ff_cold
xmp13 p2_lag1 p2_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage, keeps the delayed fall 0.13 ns late at ff_cold
xmn14 p2_lag2 p2_lag1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage
xmp14 p2_lag2 p2_lag1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage
xmn15 p2_lag3 p2_lag2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage
xmp15 p2_lag3 p2_lag2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage
xmn16 p2_lag4 p2_lag3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ lag stage
xmp16 p2_lag4 p2_lag3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ lag stage

* P1 DRIVERS
xmn17 p1_true p1_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split
xmp17 p1_true p1_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn18 p1_bar VDD p1_off VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp18 p1_bar VSS p1_off VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn19 p1_bar p1_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp19 p1_bar p1_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn20 p1_true p1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp20 p1_true p1_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn21 p1_true1 p1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1 predriver
xmp21 p1_true1 p1_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P1 predriver
xmn22 p1_true2 p1_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P1 predriver
xmp22 p1_true2 p1_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ P1 predriver
xmn23 P1 p1_true2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P1 driver, 4 sw_top1 and 10 sw_int2 nfet gates
xmp23 P1 p1_true2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ P1 driver, 4 sw_top1 and 10 sw_int2 nfet gates
xmn24 p1_bar1 p1_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P1B predriver
xmp24 p1_bar1 p1_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P1B predriver
xmn25 p1_bar2 p1_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P1B predriver
xmp25 p1_bar2 p1_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ P1B predriver
xmn26 P1B p1_bar2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1B driver, 4 sw_top1 and 10 sw_int2 pfet gates
xmp26 P1B p1_bar2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1B driver, 4 sw_top1 and 10 sw_int2 pfet gates
xmn27 p1d_true p1_lag4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split
xmp27 p1d_true p1_lag4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn28 p1d_bar VDD p1_lag4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp28 p1d_bar VSS p1_lag4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn29 p1d_bar p1d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp29 p1d_bar p1d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn30 p1d_true p1d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp30 p1d_true p1d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn31 p1d_true1 p1d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1D predriver
xmp31 p1d_true1 p1d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P1D predriver
xmn32 p1d_true2 p1d_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P1D predriver
xmp32 p1d_true2 p1d_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P1D predriver
xmn33 P1D p1d_true2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P1D driver, 2 sw_int1 and 2 sw_int2
xmp33 P1D p1d_true2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1D driver, 2 sw_int1 and 2 sw_int2
xmn34 p1d_bar1 p1d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P1DB predriver
xmp34 p1d_bar1 p1d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ P1DB predriver
xmn35 p1d_bar2 p1d_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1DB predriver
xmp35 p1d_bar2 p1d_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1DB predriver
xmn36 P1DB p1d_bar2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1DB driver, 2 sw_int1 and 2 sw_int2, about 1 pF
xmp36 P1DB p1d_bar2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1DB driver, 2 sw_int1 and 2 sw_int2, about 1 pF

* P2 DRIVERS
xmn37 p2_true p2_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split
xmp37 p2_true p2_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn38 p2_bar VDD p2_off VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp38 p2_bar VSS p2_off VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn39 p2_bar p2_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp39 p2_bar p2_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn40 p2_true p2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp40 p2_true p2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn41 p2_true1 p2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 predriver
xmp41 p2_true1 p2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2 predriver
xmn42 p2_true2 p2_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2 predriver
xmp42 p2_true2 p2_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P2 predriver
xmn43 P2 p2_true2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P2 driver, 2 sw_int1, 2 sw_int2 and CMFB
xmp43 P2 p2_true2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P2 driver, 2 sw_int1, 2 sw_int2 and CMFB
xmn44 p2_bar1 p2_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2B predriver
xmp44 p2_bar1 p2_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P2B predriver
xmn45 p2_bar2 p2_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P2B predriver
xmp45 p2_bar2 p2_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P2B predriver
xmn46 P2B p2_bar2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P2B driver, 2 sw_int1, 2 sw_int2 and CMFB, about 1 pF
xmp46 P2B p2_bar2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P2B driver, 2 sw_int1, 2 sw_int2 and CMFB, about 1 pF
xmn47 p2d_true p2_lag4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split
xmp47 p2d_true p2_lag4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn48 p2d_bar VDD p2_lag4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp48 p2d_bar VSS p2_lag4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn49 p2d_bar p2d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp49 p2d_bar p2d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn50 p2d_true p2d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, long so it aligns without fighting the split
xmp50 p2d_true p2d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper, long so it aligns without fighting the split
xmn51 p2d_true1 p2d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2D predriver
xmp51 p2d_true1 p2d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2D predriver
xmn52 p2d_true2 p2d_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2D predriver
xmp52 p2d_true2 p2d_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2D predriver
xmn53 P2D p2d_true2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2D driver, 2 sw_int2 and the DAC gating
xmp53 P2D p2d_true2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P2D driver, 2 sw_int2 and the DAC gating
xmn54 p2d_bar1 p2d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P2DB predriver
xmp54 p2d_bar1 p2d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P2DB predriver
xmn55 p2d_bar2 p2d_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P2DB predriver
xmp55 p2d_bar2 p2d_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P2DB predriver
xmn56 P2DB p2d_bar2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P2DB driver, 2 sw_int2
xmp56 P2DB p2d_bar2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ P2DB driver, 2 sw_int2

* LATCH
xmn57 latch_inv1 P1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ LATCH buffer, 20 fF
xmp57 latch_inv1 P1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LATCH buffer, 20 fF
xmn58 latch_inv2 latch_inv1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LATCH buffer, 20 fF
xmp58 latch_inv2 latch_inv1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LATCH buffer, 20 fF
xmn59 LATCH latch_inv2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LATCH buffer, 20 fF
xmp59 LATCH latch_inv2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LATCH buffer, 20 fF

* LATE P2
* Twelve slow stages loaded by pfet gate capacitance. Wide short-channel devices
* and MOS loads keep the delay spread from ff_cold to ss_hot near 1.75x, where
* long-channel or MIM-loaded stages spread by 2.3x to 2.8x.
xmn60 late1 p2_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp60 late1 p2_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp61 VDD late1 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn61 late2 late1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp62 late2 late1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp63 VDD late2 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn62 late3 late2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp64 late3 late2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp65 VDD late3 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn63 late4 late3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp66 late4 late3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp67 VDD late4 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn64 late5 late4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp68 late5 late4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp69 VDD late5 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn65 late6 late5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp70 late6 late5 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp71 VDD late6 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn66 late7 late6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp72 late7 late6 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp73 VDD late7 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn67 late8 late7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp74 late8 late7 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp75 VDD late8 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn68 late9 late8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp76 late9 late8 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp77 VDD late9 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn69 late10 late9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp78 late10 late9 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp79 VDD late10 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn70 late11 late10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp80 late11 late10 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp81 VDD late11 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmn71 late12 late11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ slow stage
xmp82 late12 late11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ slow stage
xmp83 VDD late12 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ stage load, 0.33 ns a stage at tt
xmp84 late_bar_stack1 p2_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2L gate
xmp85 late_bar late12 late_bar_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2L gate
xmn72 late_bar p2_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L gate
xmn73 late_bar late12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L gate
xmn74 P2L_TAP late_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P2L buffer
xmp86 P2L_TAP late_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L buffer
xmn75 P2L P2L_TAP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L buffer
xmp87 P2L P2L_TAP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2L buffer

* FIRST-STAGE PHASE TAPS
* Small inverters, so the first stage's split nodes see one light gate each. The taps
* and the late P2 buffer (P2L_TAP) drive the second stage's clock generator, clkgen2.
xmn98 p1_tap_bar p1_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tap
xmp110 p1_tap_bar p1_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap
xmn99 p1_tap p1_tap_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tap
xmp111 p1_tap p1_tap_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap
xmn100 p1d_tap_bar p1d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tap
xmp112 p1d_tap_bar p1d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap
xmn101 p2_tap_bar p2_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tap
xmp113 p2_tap_bar p2_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap
xmn102 p2_tap p2_tap_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tap
xmp114 p2_tap p2_tap_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap
xmn103 p2d_tap_bar p2d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tap
xmp115 p2d_tap_bar p2d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap

* WIRING
cw_clock_bar clock_bar VSS 2f
cw_clock clock VSS 2f
cw_reset_bar reset_bar VSS 2f
cw_p1_off_stack1 p1_off_stack1 VSS 2f
cw_p1_off_stack2 p1_off_stack2 VSS 2f
cw_p1_off p1_off VSS 2f
cw_p2_off_stack1 p2_off_stack1 VSS 2f
cw_p2_off p2_off VSS 2f
cw_p1_lag1 p1_lag1 VSS 2f
cw_p1_lag2 p1_lag2 VSS 2f
cw_p1_lag3 p1_lag3 VSS 2f
cw_p1_lag4 p1_lag4 VSS 2f
cw_p2_lag1 p2_lag1 VSS 2f
cw_p2_lag2 p2_lag2 VSS 2f
cw_p2_lag3 p2_lag3 VSS 2f
cw_p2_lag4 p2_lag4 VSS 2f
cw_p1_true p1_true VSS 2f
cw_p1_bar p1_bar VSS 2f
cw_p1_true1 p1_true1 VSS 2f
cw_p1_true2 p1_true2 VSS 2f
cw_p1_bar1 p1_bar1 VSS 2f
cw_p1_bar2 p1_bar2 VSS 2f
cw_p1d_true p1d_true VSS 2f
cw_p1d_bar p1d_bar VSS 2f
cw_p1d_true1 p1d_true1 VSS 2f
cw_p1d_true2 p1d_true2 VSS 2f
cw_p1d_bar1 p1d_bar1 VSS 2f
cw_p1d_bar2 p1d_bar2 VSS 2f
cw_p2_true p2_true VSS 2f
cw_p2_bar p2_bar VSS 2f
cw_p2_true1 p2_true1 VSS 2f
cw_p2_true2 p2_true2 VSS 2f
cw_p2_bar1 p2_bar1 VSS 2f
cw_p2_bar2 p2_bar2 VSS 2f
cw_p2d_true p2d_true VSS 2f
cw_p2d_bar p2d_bar VSS 2f
cw_p2d_true1 p2d_true1 VSS 2f
cw_p2d_true2 p2d_true2 VSS 2f
cw_p2d_bar1 p2d_bar1 VSS 2f
cw_p2d_bar2 p2d_bar2 VSS 2f
cw_latch_inv1 latch_inv1 VSS 2f
cw_latch_inv2 latch_inv2 VSS 2f
cw_late1 late1 VSS 2f
cw_late2 late2 VSS 2f
cw_late3 late3 VSS 2f
cw_late4 late4 VSS 2f
cw_late5 late5 VSS 2f
cw_late6 late6 VSS 2f
cw_late7 late7 VSS 2f
cw_late8 late8 VSS 2f
cw_late9 late9 VSS 2f
cw_late10 late10 VSS 2f
cw_late11 late11 VSS 2f
cw_late12 late12 VSS 2f
cw_late_bar_stack1 late_bar_stack1 VSS 2f
cw_late_bar late_bar VSS 2f
cw_p2l_tap P2L_TAP VSS 2f
cw_p1_tap_bar p1_tap_bar VSS 2f
cw_p1_tap p1_tap VSS 2f
cw_p1d_tap_bar p1d_tap_bar VSS 2f
cw_p2_tap_bar p2_tap_bar VSS 2f
cw_p2_tap p2_tap VSS 2f
cw_p2d_tap_bar p2d_tap_bar VSS 2f
.ends
