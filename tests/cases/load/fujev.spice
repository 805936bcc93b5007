* Test cell
.subckt fujev_pair A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=2
CW A VSS 2f
.ends fujev_pair
.subckt fujev_top A B VSS
XP A B VSS fujev_pair
.ends fujev_top
