* Photodiode bench model
.subckt fujev_photodiode PD VSS iph=0
* 4 x 4 um junction, about 11 fF at 1 V
XD VSS PD sky130_fd_pr__photodiode area=16 perim=16
IPH PD VSS {iph}
.ends fujev_photodiode
