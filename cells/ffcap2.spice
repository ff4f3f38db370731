.subckt ffcap2 SP SN PXP PXN PAP PAN PBP PBN VSS

* UNIT ARRAY
* Units are named by row and column of a 3 by 12 common-centroid array, with the X pair at its
* centre. Every other unit has its point reflection on the same plate, and the two spare
* places at the ends of the middle row hold dummies.
xc1_1 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_2 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_3 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_4 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_5 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_6 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_7 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_8 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_9 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_10 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_11 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1_12 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_2 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_3 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_4 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_5 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_6 SP PXP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_7 SN PXN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_8 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_9 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_10 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc2_11 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_1 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_2 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_3 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_4 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_5 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_6 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_7 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_8 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_9 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_10 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_11 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc3_12 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* DUMMY RING
* Both plates of every dummy are on VSS, so it loads nothing.
xd0_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd0_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd1_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd1_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd2_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd2_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd2_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd2_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd3_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd3_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd4_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* WIRE LOADS
* 3 % of each unit on its bottom plate, with the plate routing, until the array is drawn.
cwpxp PXP VSS 2.75f
cwpxn PXN VSS 2.75f
cwpap PAP VSS 11f
cwpan PAN VSS 11f
cwpbp PBP VSS 11f
cwpbn PBN VSS 11f
cwsp SP VSS 10f            ; summing node route to the comparator
cwsn SN VSS 10f
.ends ffcap2
