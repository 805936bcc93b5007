* Loose card
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
