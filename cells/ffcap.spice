.subckt ffcap SP SN PXP PXN PAP PAN PBP PBN VSS

* UNIT ARRAY
* Units are named by row and column of a 3 by 6 common-centroid array. Each 25 fF unit is 3.39 um square.
xc11 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc12 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc13 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc14 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc15 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc16 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc21 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc22 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc23 SP PXP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc24 SN PXN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc25 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc26 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc31 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc32 SN PBN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc33 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc34 SN PAN sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc35 SP PBP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc36 SP PAP sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39


* DUMMY RING
* Both plates of every dummy are on VSS, so it loads nothing.
xd00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd01 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd02 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd03 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd04 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd05 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd06 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd07 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd40 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd41 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd42 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd43 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd44 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd45 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd46 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xd47 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
.ends ffcap
