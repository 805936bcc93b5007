* Column bias for the benches
* One column's bias: the reference mirror, fujev_bias and the estimated wire
* on each bias line.

* Estimated column bias wire
* 9 mm of 1 um metal 2 for 120 rows at a 75 um pitch, two pi sections
.subckt fujev_column_wire A B
CA A 0 0.27p
RA A mid 560
CM mid 0 0.54p
RB mid B 560
CB B 0 0.27p
.ends fujev_column_wire

* Column reference current
* PMOS mirror output at four times iref. The master diode runs from its own
* supply line, which a chip shares over every column, so a bench that
* measures power leaves it out.
.subckt fujev_reference IREF VREFSUP VDDH iref=0.3u
IMAST mg 0 {iref}
XMM mg mg VREFSUP VREFSUP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS IREF mg VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fujev_reference

* Reference, bias and wires
.subckt fujev_column VBN VBP VCASN VDDH VSS
* The reference master's supply follows VDDH, as it would on the chip, but
* through its own source, so a power measurement leaves it out.
EREF vrefsup VSS VDDH VSS 1
XREF vbnc vrefsup VDDH fujev_reference iref={iref}
XBIAS vbnc vbpc vcasnc VDDH VSS fujev_bias
XWN vbnc VBN fujev_column_wire
XWP vbpc VBP fujev_column_wire
XWC vcasnc VCASN fujev_column_wire
.ends fujev_column
