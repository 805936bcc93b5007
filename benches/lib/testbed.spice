* Fujev pixel testbed
* The pixel with its column bias, reference, steady lines and frame drive.
* The light and the test pulse come from the deck, on PD and TP.
.include benches/lib/levels.spice
.include benches/lib/drive.spice
.include benches/lib/column.spice
.include benches/lib/photodiode.spice
.include cells/fujev_core.spice
.include cells/fujev_pixel.spice
.subckt fujev_testbed PD TP UP DN GAIN GAIN_PREV VDDH VDD VSS
+ tframe=1m t0=2u transfer=1

* steady lines
VSAT vsatsrc VSS {vsat_level}
RSAT vsatsrc vsat 1k
VAB vab VSS {vab_level}

* column bias
XCOL vbn vbp vcasn VDDH VSS fujev_column

* frame drive
XDRV tx rst rst_n ovf ovf_n vrst ENFE ENRD smp1 smp2 phi1_n vth sat sat_n load_n
+ az az_n azi_n stb_up stb_dn stb_sata stb_satb cpy store clr fujev_drive
+ tframe={tframe} t0={t0} transfer={transfer}

* pixel
XPIX PD tx rst rst_n ovf ovf_n TP vrst vab smp1 smp2 ENFE ENRD phi1_n vsat vth sat
+ sat_n load_n az az_n azi_n stb_up stb_dn stb_sata stb_satb cpy store clr
+ UP DN GAIN GAIN_PREV vbn vbp vcasn VDDH VDD VSS fujev_pixel

* column read lines
CUP UP VSS 20f
CDN DN VSS 20f
CGAIN GAIN VSS 20f
CPREV GAIN_PREV VSS 20f
.ends fujev_testbed

* Start every latch in a defined state, because the operating point can
* leave a static latch at its midpoint. Decks instantiate the testbed as XTB.
.ic v(xtb.xpix.xlat.um)=0 v(xtb.xpix.xlat.dm)=0 v(xtb.xpix.xlat.gm)=0
+ v(xtb.xpix.xlat.pm)=0
