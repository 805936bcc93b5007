* Column reference current
* PMOS mirror output, so IREF stops when the column bias opens its switch.
* The master diode runs from its own supply line, which a chip shares over
* every column, so a bench that measures power leaves it out.
.subckt fujev_reference IREF VREFSUP VDDH iref=0.3u
IMAST mg 0 {iref}
XMM mg mg VREFSUP VREFSUP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS IREF mg VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fujev_reference
