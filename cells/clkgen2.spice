.subckt clkgen2 CLK MODE RST2 P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP EN2 P1_2 P1B_2 P1D_2 P1DB_2 P2_2 P2B_2 P2D_2 P2DB_2 P2L_2 LATCH2 BIAS2_ON CLR2 CLRB2 VDD VSS

* MODE SYNCHRONISER
* Two flip-flops on CLK falling, with their own clock buffer so that the first
* stage's clock path carries no extra load. EN2 changes only just after CLK falls.
xmn76 sync_clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ synchroniser clock
xmp88 sync_clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ synchroniser clock
xmn77 sync_clock sync_clock_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ synchroniser clock
xmp89 sync_clock sync_clock_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ synchroniser clock
xmn78 mode_bar MODE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ MODE input buffer
xmp90 mode_bar MODE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MODE input buffer
xmn79 mode_in mode_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ MODE input buffer
xmp91 mode_in mode_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MODE input buffer
xmn80 mode_in sync_clock sync1_master VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 1 master, open while CLK is high
xmp92 mode_in sync_clock_bar sync1_master VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 1 master, open while CLK is high
xmn81 sync1_master_bar sync1_master VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 1 master
xmp93 sync1_master_bar sync1_master VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 1 master
xmn82 sync1_master_keep sync1_master_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 1 master keeper
xmp94 sync1_master_keep sync1_master_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 1 master keeper
xmn83 sync1_master_keep sync_clock_bar sync1_master VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 1 master keeper
xmp95 sync1_master_keep sync_clock sync1_master VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 1 master keeper
xmn84 sync1_master_bar sync_clock_bar sync1_slave VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 1 slave, open while CLK is low
xmp96 sync1_master_bar sync_clock sync1_slave VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 1 slave, open while CLK is low
xmn85 sync1 sync1_slave VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 1 slave
xmp97 sync1 sync1_slave VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 1 slave
xmn86 sync1_slave_keep sync1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 1 slave keeper
xmp98 sync1_slave_keep sync1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 1 slave keeper
xmn87 sync1_slave_keep sync_clock sync1_slave VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 1 slave keeper
xmp99 sync1_slave_keep sync_clock_bar sync1_slave VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 1 slave keeper
xmn88 sync1 sync_clock sync2_master VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 2 master, open while CLK is high
xmp100 sync1 sync_clock_bar sync2_master VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 2 master, open while CLK is high
xmn89 sync2_master_bar sync2_master VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 2 master
xmp101 sync2_master_bar sync2_master VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 2 master
xmn90 sync2_master_keep sync2_master_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 2 master keeper
xmp102 sync2_master_keep sync2_master_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 2 master keeper
xmn91 sync2_master_keep sync_clock_bar sync2_master VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 2 master keeper
xmp103 sync2_master_keep sync_clock sync2_master VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 2 master keeper
xmn92 sync2_master_bar sync_clock_bar sync2_slave VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 2 slave, open while CLK is low
xmp104 sync2_master_bar sync_clock sync2_slave VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 2 slave, open while CLK is low
xmn93 sync2 sync2_slave VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ flip-flop 2 slave
xmp105 sync2 sync2_slave VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ flip-flop 2 slave
xmn94 sync2_slave_keep sync2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 2 slave keeper
xmp106 sync2_slave_keep sync2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 2 slave keeper
xmn95 sync2_slave_keep sync_clock sync2_slave VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flip-flop 2 slave keeper
xmp107 sync2_slave_keep sync_clock_bar sync2_slave VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flip-flop 2 slave keeper
xmn96 en2_bar sync2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ EN2 buffer
xmp108 en2_bar sync2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN2 buffer
xmn97 EN2 en2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ EN2 buffer, the pin and the logic's input register
xmp109 EN2 en2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ EN2 buffer, the pin and the logic's input register

* POWER-ON CLEAR
* A weak pfet charges 0.2 pF from VDD, and until it passes the inverter's threshold
* power_on_clear holds both flip-flops and both cycle-enable latches at EN2 low. The clear
* agrees with MODE low at every node it touches, so releasing it changes nothing. It
* releases 170 to 400 ns after a 100 ns ramp starts (ff_cold to ss_cold) and holds until the
* supply is past 90 % for ramps up to 1 us. Every cleared node is driven through a pass gate or
* a keeper, so a single clear device overpowers it.
xcpor power_on_charge VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10     ; 0.2 pF
xmp178 power_on_charge VSS VDD VDD sky130_fd_pr__pfet_01v8 l=10 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ below 1 uA of charging current, so the clear outlasts the ramp
xmn166 power_on_clear power_on_charge VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clear buffer
xmp179 power_on_clear power_on_charge VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clear buffer
xmn167 power_on_clear_bar power_on_clear VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clear buffer
xmp180 power_on_clear_bar power_on_clear VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clear buffer
xmn168 sync1_master power_on_clear VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears flip-flop 1 master
xmp181 sync1_slave power_on_clear_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears flip-flop 1 slave
xmn169 sync2_master power_on_clear VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears flip-flop 2 master
xmp182 sync2_slave power_on_clear_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears flip-flop 2 slave
xmn170 run1 power_on_clear VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the P1 enable latch
xmn171 run2 power_on_clear VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the P2 enable latch

* SECOND-STAGE CYCLE ENABLE
* The first latch takes EN2 while P2 is high and holds it through P1, so the P1 gating
* changes only while P1 and P1D are low. The second takes that value while P1 is high and
* holds it through P2, so the P2 and LATCH2 gating changes only while they are low. Cycle r
* of the second stage therefore runs whole exactly when EN2 was high at CLK rising edge r.
xmn104 sync2 p2_tap run1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P1 enable latch, open while P2 is high
xmp116 sync2 p2_tap_bar run1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1 enable latch, open while P2 is high
xmn105 run1_bar run1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P1 enable latch
xmp117 run1_bar run1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1 enable latch
xmn106 run1_keep run1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ P1 enable keeper
xmp118 run1_keep run1_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ P1 enable keeper
xmn107 run1_keep p2_tap_bar run1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ P1 enable keeper
xmp119 run1_keep p2_tap run1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ P1 enable keeper
xmn108 run1_keep p1_tap run2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P2 enable latch, open while P1 is high
xmp120 run1_keep p1_tap_bar run2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 enable latch, open while P1 is high
xmn109 run2_bar run2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P2 enable latch
xmp121 run2_bar run2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2 enable latch
xmn110 run2_keep run2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ P2 enable keeper
xmp122 run2_keep run2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ P2 enable keeper
xmn111 run2_keep p1_tap_bar run2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ P2 enable keeper
xmp123 run2_keep p1_tap run2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ P2 enable keeper

* SECOND-STAGE PHASE GATES
* P1_2 also waits for RST2, as P1 waits for RST.
xmn112 s2p1_on p1_tap_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1_2 gate
xmn113 s2p1_on run1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1_2 gate
xmn114 s2p1_on RST2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1_2 gate
xmp124 s2p1_on_stack1 p1_tap_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P1_2 gate
xmp125 s2p1_on_stack2 run1_bar s2p1_on_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P1_2 gate
xmp126 s2p1_on RST2 s2p1_on_stack2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P1_2 gate
xmn115 s2p1d_on p1d_tap_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1D_2 gate
xmn116 s2p1d_on run1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P1D_2 gate
xmp127 s2p1d_on_stack1 p1d_tap_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P1D_2 gate
xmp128 s2p1d_on run1_bar s2p1d_on_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P1D_2 gate
xmn117 s2p2_on p2_tap_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2_2 gate
xmn118 s2p2_on run2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2_2 gate
xmp129 s2p2_on_stack1 p2_tap_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2_2 gate
xmp130 s2p2_on run2_bar s2p2_on_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2_2 gate
xmn119 s2p2d_on p2d_tap_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2D_2 gate
xmn120 s2p2d_on run2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2D_2 gate
xmp131 s2p2d_on_stack1 p2d_tap_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2D_2 gate
xmp132 s2p2d_on run2_bar s2p2d_on_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2D_2 gate

* P1_2 DRIVERS
xmn121 s2p1_bar s2p1_on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split, wide pull-up to match the pass gate
xmp133 s2p1_bar s2p1_on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn122 s2p1_true VDD s2p1_on VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp134 s2p1_true VSS s2p1_on VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn123 s2p1_bar s2p1_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp135 s2p1_bar s2p1_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn124 s2p1_true s2p1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp136 s2p1_true s2p1_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn125 s2p1_true1 s2p1_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1_2 predriver
xmp137 s2p1_true1 s2p1_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P1_2 predriver
xmn126 P1_2 s2p1_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ P1_2 driver, INT3, INT4, the second summing array and both CMFBs
xmp138 P1_2 s2p1_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ P1_2 driver, INT3, INT4, the second summing array and both CMFBs
xmn127 s2p1_bar1 s2p1_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ P1B_2 predriver
xmp139 s2p1_bar1 s2p1_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ P1B_2 predriver
xmn128 P1B_2 s2p1_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ P1B_2 driver, INT3, INT4, the second summing array and both CMFBs
xmp140 P1B_2 s2p1_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ P1B_2 driver, INT3, INT4, the second summing array and both CMFBs

* P1D_2 DRIVERS
xmn129 s2p1d_bar s2p1d_on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split, wide pull-up to match the pass gate
xmp141 s2p1d_bar s2p1d_on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn130 s2p1d_true VDD s2p1d_on VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp142 s2p1d_true VSS s2p1d_on VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn131 s2p1d_bar s2p1d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp143 s2p1d_bar s2p1d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn132 s2p1d_true s2p1d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp144 s2p1d_true s2p1d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn133 s2p1d_true1 s2p1d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ P1D_2 predriver
xmp145 s2p1d_true1 s2p1d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P1D_2 predriver
xmn134 P1D_2 s2p1d_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ P1D_2 driver, INT3 and INT4 sampling
xmp146 P1D_2 s2p1d_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P1D_2 driver, INT3 and INT4 sampling
xmn135 s2p1d_bar1 s2p1d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P1DB_2 predriver
xmp147 s2p1d_bar1 s2p1d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P1DB_2 predriver
xmn136 P1DB_2 s2p1d_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P1DB_2 driver, INT3 and INT4 sampling
xmp148 P1DB_2 s2p1d_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ P1DB_2 driver, INT3 and INT4 sampling

* P2_2 DRIVERS
xmn137 s2p2_bar s2p2_on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split, wide pull-up to match the pass gate
xmp149 s2p2_bar s2p2_on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn138 s2p2_true VDD s2p2_on VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp150 s2p2_true VSS s2p2_on VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn139 s2p2_bar s2p2_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp151 s2p2_bar s2p2_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn140 s2p2_true s2p2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp152 s2p2_true s2p2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn141 s2p2_true1 s2p2_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ P2_2 predriver
xmp153 s2p2_true1 s2p2_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P2_2 predriver
xmn142 P2_2 s2p2_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ P2_2 driver, INT3, INT4 and both CMFBs
xmp154 P2_2 s2p2_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P2_2 driver, INT3, INT4 and both CMFBs
xmn143 s2p2_bar1 s2p2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2B_2 predriver
xmp155 s2p2_bar1 s2p2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ P2B_2 predriver
xmn144 P2B_2 s2p2_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P2B_2 driver, INT3, INT4 and both CMFBs
xmp156 P2B_2 s2p2_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ P2B_2 driver, INT3, INT4 and both CMFBs

* P2D_2 DRIVERS
xmn145 s2p2d_bar s2p2d_on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ split, wide pull-up to match the pass gate
xmp157 s2p2d_bar s2p2d_on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ split, wide pull-up to match the pass gate
xmn146 s2p2d_true VDD s2p2d_on VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, one inverter delay
xmp158 s2p2d_true VSS s2p2d_on VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass gate
xmn147 s2p2d_bar s2p2d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp159 s2p2d_bar s2p2d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn148 s2p2d_true s2p2d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xmp160 s2p2d_true s2p2d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeper
xmn149 s2p2d_true1 s2p2d_true VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ P2D_2 predriver
xmp161 s2p2d_true1 s2p2d_true VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ P2D_2 predriver
xmn150 P2D_2 s2p2d_true1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ P2D_2 driver, INT4 bottom plates and the second DAC gating
xmp162 P2D_2 s2p2d_true1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P2D_2 driver, INT4 bottom plates and the second DAC gating
xmn151 s2p2d_bar1 s2p2d_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2DB_2 predriver
xmp163 s2p2d_bar1 s2p2d_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2DB_2 predriver
xmn152 P2DB_2 s2p2d_bar1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P2DB_2 driver, INT4 bottom plates and the second DAC gating
xmp164 P2DB_2 s2p2d_bar1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ P2DB_2 driver, INT4 bottom plates and the second DAC gating

* P2L_2 AND LATCH2
* LATCH2 is held low by p1_tap as well as by P1_2, because the P2 enable latch opens on
* p1_tap and could otherwise raise LATCH2 for a moment before P1_2 rises.
xmn153 s2p2l_on P2L_TAP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L_2 gate
xmn154 s2p2l_on run2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L_2 gate
xmp165 s2p2l_on_stack1 P2L_TAP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2L_2 gate
xmp166 s2p2l_on run2_bar s2p2l_on_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2L_2 gate
xmn155 s2p2l_buffer s2p2l_on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P2L_2 buffer
xmp167 s2p2l_buffer s2p2l_on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L_2 buffer
xmn156 P2L_2 s2p2l_buffer VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ P2L_2 buffer
xmp168 P2L_2 s2p2l_buffer VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P2L_2 buffer
xmn157 latch2_on p1_tap VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ LATCH2 gate
xmn158 latch2_on P1_2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ LATCH2 gate
xmn159 latch2_on run2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ LATCH2 gate
xmp169 latch2_on_stack1 p1_tap VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ LATCH2 gate
xmp170 latch2_on_stack2 P1_2 latch2_on_stack1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ LATCH2 gate
xmp171 latch2_on run2_bar latch2_on_stack2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ LATCH2 gate
xmn160 latch2_buffer latch2_on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LATCH2 buffer, 20 fF
xmp172 latch2_buffer latch2_on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LATCH2 buffer, 20 fF
xmn161 LATCH2 latch2_buffer VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LATCH2 buffer, 20 fF
xmp173 LATCH2 latch2_buffer VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LATCH2 buffer, 20 fF

* SECOND-STAGE BIAS ENABLE
* BIAS2_ON is EN2 OR run2. It rises with EN2, so bias2 starts as early as before. EN2 falls just
* after CLK falls, while P1_2 of the last enabled cycle is still high (its fall comes through
* p1_tap_bar and the P1_2 drivers) and P2_2 of that cycle has yet to run. run2 falls only when
* P1 rises again, through p1_tap and the P2 enable latch, and P1 waits for P2D to fall, so
* bias2 turns off after every phase of the last enabled cycle has ended.
xmn162 bias2_hold_stack1 en2_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias enable gate
xmn163 bias2_hold run2_bar bias2_hold_stack1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias enable gate
xmp174 bias2_hold en2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias enable gate
xmp175 bias2_hold run2_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias enable gate
xmn164 bias2_off bias2_hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bias enable buffer
xmp176 bias2_off bias2_hold VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bias enable buffer
xmn165 BIAS2_ON bias2_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias enable buffer, 20 um of bias2 gates
xmp177 BIAS2_ON bias2_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias enable buffer, 20 um of bias2 gates

* INTEGRATOR RESET
* CLR2 is high and CLRB2 low while bias2 is off, which closes the reset switches of Ci3 and Ci4.
xmn172 CLR2 bias2_hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset buffer, 12 um of nfet gates in INT3 and INT4
xmp183 CLR2 bias2_hold VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reset buffer, 12 um of nfet gates in INT3 and INT4
xmn173 CLRB2 bias2_off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset buffer, 16 um of pfet gates in INT3 and INT4
xmp184 CLRB2 bias2_off VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reset buffer, 16 um of pfet gates in INT3 and INT4

* WIRING
cw_sync_clock_bar sync_clock_bar VSS 2f
cw_sync_clock sync_clock VSS 2f
cw_mode_bar mode_bar VSS 2f
cw_mode_in mode_in VSS 2f
cw_sync1_master sync1_master VSS 2f
cw_sync1_master_bar sync1_master_bar VSS 2f
cw_sync1_master_keep sync1_master_keep VSS 2f
cw_sync1_slave sync1_slave VSS 2f
cw_sync1 sync1 VSS 2f
cw_sync1_slave_keep sync1_slave_keep VSS 2f
cw_sync2_master sync2_master VSS 2f
cw_sync2_master_bar sync2_master_bar VSS 2f
cw_sync2_master_keep sync2_master_keep VSS 2f
cw_sync2_slave sync2_slave VSS 2f
cw_sync2 sync2 VSS 2f
cw_sync2_slave_keep sync2_slave_keep VSS 2f
cw_en2_bar en2_bar VSS 2f
cw_run1 run1 VSS 2f
cw_run1_bar run1_bar VSS 2f
cw_run1_keep run1_keep VSS 2f
cw_run2 run2 VSS 2f
cw_run2_bar run2_bar VSS 2f
cw_run2_keep run2_keep VSS 2f
cw_s2p1_on_stack1 s2p1_on_stack1 VSS 2f
cw_s2p1_on_stack2 s2p1_on_stack2 VSS 2f
cw_s2p1d_on_stack1 s2p1d_on_stack1 VSS 2f
cw_s2p2_on_stack1 s2p2_on_stack1 VSS 2f
cw_s2p2d_on_stack1 s2p2d_on_stack1 VSS 2f
cw_s2p1_on s2p1_on VSS 2f
cw_s2p1d_on s2p1d_on VSS 2f
cw_s2p2_on s2p2_on VSS 2f
cw_s2p2d_on s2p2d_on VSS 2f
cw_s2p1_bar s2p1_bar VSS 2f
cw_s2p1_true s2p1_true VSS 2f
cw_s2p1_true1 s2p1_true1 VSS 2f
cw_s2p1_bar1 s2p1_bar1 VSS 2f
cw_s2p1d_bar s2p1d_bar VSS 2f
cw_s2p1d_true s2p1d_true VSS 2f
cw_s2p1d_true1 s2p1d_true1 VSS 2f
cw_s2p1d_bar1 s2p1d_bar1 VSS 2f
cw_s2p2_bar s2p2_bar VSS 2f
cw_s2p2_true s2p2_true VSS 2f
cw_s2p2_true1 s2p2_true1 VSS 2f
cw_s2p2_bar1 s2p2_bar1 VSS 2f
cw_s2p2d_bar s2p2d_bar VSS 2f
cw_s2p2d_true s2p2d_true VSS 2f
cw_s2p2d_true1 s2p2d_true1 VSS 2f
cw_s2p2d_bar1 s2p2d_bar1 VSS 2f
cw_s2p2l_on_stack1 s2p2l_on_stack1 VSS 2f
cw_latch2_on_stack1 latch2_on_stack1 VSS 2f
cw_latch2_on_stack2 latch2_on_stack2 VSS 2f
cw_s2p2l_on s2p2l_on VSS 2f
cw_s2p2l_buffer s2p2l_buffer VSS 2f
cw_latch2_on latch2_on VSS 2f
cw_latch2_buffer latch2_buffer VSS 2f
cw_bias2_hold_stack1 bias2_hold_stack1 VSS 2f
cw_bias2_hold bias2_hold VSS 2f
cw_bias2_off bias2_off VSS 2f
cw_power_on_charge power_on_charge VSS 2f
cw_power_on_clear power_on_clear VSS 5f
cw_power_on_clear_bar power_on_clear_bar VSS 3f
.ends
