* Fujev power at 1000 frames a second
.include benches/lib/testbed.spice

.param tframe=1m t0=2u

* supplies
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}

* darkness, no test pulse
XPD pd 0 fujev_photodiode iph=0
VTP tp 0 0

XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}

.csparam frame_length={tframe} frame_start={t0} rows={column_rows}

.tran 50n {t0+2*tframe}
.save v(vddh) v(vdd) i(vddh) i(vdd) i(v.xtb.vcolumn) v(xtb.vsatsrc) i(v.xtb.vsat)
+ v(xtb.vab) i(v.xtb.vab)
+ v(xtb.xdrv.txd) i(v.xtb.xdrv.vtxd) v(xtb.xdrv.rs) i(v.xtb.xdrv.vrs)
+ v(xtb.xdrv.rsn) i(v.xtb.xdrv.vrsn) v(xtb.xdrv.ov) i(v.xtb.xdrv.vov)
+ v(xtb.xdrv.ovn) i(v.xtb.xdrv.vovn) v(xtb.xdrv.rl) i(v.xtb.xdrv.vrl)
+ v(xtb.xdrv.ef) i(v.xtb.xdrv.vef) v(xtb.xdrv.er) i(v.xtb.xdrv.ver)
+ v(xtb.xdrv.s1) i(v.xtb.xdrv.vs1) v(xtb.xdrv.s2) i(v.xtb.xdrv.vs2)
+ v(xtb.xdrv.vt) i(v.xtb.xdrv.vvt) v(xtb.xdrv.sa) i(v.xtb.xdrv.vsa)
+ v(xtb.xdrv.ld) i(v.xtb.xdrv.vld)
+ v(xtb.xdrv.p1) i(v.xtb.xdrv.vp1) v(xtb.xdrv.azd) i(v.xtb.xdrv.vazd)
+ v(xtb.xdrv.azi) i(v.xtb.xdrv.vazi)
+ v(xtb.xdrv.su) i(v.xtb.xdrv.vsu) v(xtb.xdrv.sd) i(v.xtb.xdrv.vsd)
+ v(xtb.xdrv.cp) i(v.xtb.xdrv.vcp) v(xtb.xdrv.cl) i(v.xtb.xdrv.vcl)
+ v(xtb.xdrv.sta) i(v.xtb.xdrv.vsta) v(xtb.xdrv.stb) i(v.xtb.xdrv.vstb)
+ v(xtb.xdrv.st) i(v.xtb.xdrv.vst)

.control
run

* average over the second frame, after a settled one
let from = frame_start + frame_length
let to = frame_start + 2*frame_length
let n = rows

* the pixel's own supplies
* The column's other pixels run from copies of the supplies, so VDDH and VDD
* carry this pixel and the column bias alone. The bias draws through its own
* ammeter and is taken off.
let pvddh = -v(vddh) * i(vddh)
let pvdd = -v(vdd) * i(vdd)
let pcolumn = -v(vddh) * i(v.xtb.vcolumn)
meas tran avg_vddh avg pvddh from=$&from to=$&to
meas tran avg_vdd avg pvdd from=$&from to=$&to

* the column's shared parts: bias, steady lines and control lines
let psat = -v(xtb.vsatsrc) * i(v.xtb.vsat)
let pab = -v(xtb.vab) * i(v.xtb.vab)
meas tran avg_column avg pcolumn from=$&from to=$&to
meas tran avg_sat avg psat from=$&from to=$&to
meas tran avg_ab avg pab from=$&from to=$&to
let plines = 0 * time
foreach line txd rs rsn ov ovn rl ef er s1 s2 vt sa ld p1 azd azi su sd cp cl sta stb st
  let plines = plines - v(xtb.xdrv.$line) * i(v.xtb.xdrv.v$line)
end
meas tran avg_lines avg plines from=$&from to=$&to

* per pixel: its own supplies and one N-th of the column's shared parts
let pixel_uw = (avg_vddh - avg_column + avg_vdd) * 1e6
let bias_uw = avg_column * 1e6
let lines_uw = (avg_lines + avg_sat + avg_ab) * 1e6
let share_uw = (bias_uw + lines_uw) / n
let power_uw = pixel_uw + share_uw
let vddh_uw = (avg_vddh - avg_column) * 1e6
let vdd_uw = avg_vdd * 1e6
echo "power: $&n rows share the column bias ($&bias_uw uW) and the lines ($&lines_uw uW)"
echo "power_uw = $&power_uw"
echo "pixel_uw = $&pixel_uw"
echo "column_share_uw = $&share_uw"
echo "vddh_uw = $&vddh_uw"
echo "vdd_uw = $&vdd_uw"
echo "column_bias_uw = $&bias_uw"
echo "column_lines_uw = $&lines_uw"
.endc
.end
