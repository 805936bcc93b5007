* Fujev core: subtraction amplifier and comparator
.subckt fujev_core BUF OUT PHI1_N ENRD VBN VBP VCASN VSAT VTH SAT LOAD_N
+ AZ AZI_N CMP VDDH VDD VSS
XSUB BUF OUT PHI1_N ENRD VBP VCASN VDDH VDD VSS fujev_subtractor
XCMP OUT BUF VSAT VTH SAT LOAD_N AZ AZI_N ENRD VBN CMP VDDH VDD VSS
+ fujev_comparator
.ends fujev_core
