* Fujev pixel
.subckt fujev_pixel PD TX RST OVF TP VRST VAB SMP1 SMP2 ENFE ENRD
+ PHI1_N VSAT VTH SAT LOAD_N AZ AZI_N
+ STB_UP STB_DN STB_SATA STB_SATB CPY STORE CLR UP DN GAIN GAIN_PREV
+ VBN VBP VCASN VDDH VDD VSS
XFE PD TX RST OVF TP ENFE VRST VAB VBN sf1out VDDH VDD VSS fujev_frontend
XMEM sf1out SMP1 SMP2 sel1 sel2 ENRD VBP buf VDDH VSS fujev_memory
XCORE buf out PHI1_N ENRD VBN VBP VCASN VSAT VTH SAT LOAD_N AZ AZI_N
+ cmp VDDH VDD VSS fujev_core
XLAT cmp STB_UP STB_DN STB_SATA STB_SATB CPY STORE CLR sel1 sel2 UP DN GAIN
+ GAIN_PREV VDD VSS fujev_latches

* estimated wire loads at a 75 um pitch
* about 0.12 fF/um of metal plus crossings and vias. OUT runs inside the
* drawn core, whose extraction carries its wiring.
CWSF1 sf1out VSS 4f
CWBUF buf VSS 7f
CWCMP cmp VSS 5f
CWSEL1 sel1 VSS 5f
CWSEL2 sel2 VSS 5f
.ends fujev_pixel
