* Fujev VSAT buffer loop
.include benches/lib/levels.spice
.include benches/lib/column.spice
.include cells/fujev_vsat_buffer.spice

* The buffer is a unity follower whose feedback input is a gate, so a test
* voltage at IN acts as one injected in series at that gate, and the return
* ratio is T = v(out) / (v(in) - v(out)) with the loop closed at DC. One
* copy drives the column's VSAT wire alone, as between loads, and the other
* the wire with the 120 REF nodes (123 fF each) on its far end, as while
* LOAD_N is low.

* supplies, read enabled
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VENRD enrd_src 0 {vddh}
RENRD enrd_src enrd 1k
XCOL vbn vbp vcasn vddh 0 fujev_column

* reference S1 near VSAT at tt, with the test voltage
VIN in_src 0 dc 2.2 ac 1
RIN in_src in 1k

* between loads
XFREE in free enrd vbp vddh 0 fujev_vsat_buffer
XWFREE free free_end fujev_column_wire

* loading REF
XLOADED in loaded enrd vbp vddh 0 fujev_vsat_buffer
XWLOADED loaded loaded_end fujev_column_wire
CREFS loaded_end 0 14.8p

.save v(in) v(free) v(loaded)

.control
op
let vfree = v(free)
let vloaded = v(loaded)
echo "vsat_loop: IN 2.2 V, VSAT $&vfree V free and $&vloaded V loaded"

ac dec 20 1k 10g
let worst = 180
let lowest = 1000
foreach case free loaded
  let loop = v($case) / (v(in) - v($case))
  let mag = db(loop)
  let phase = 180 * cph(loop) / pi
  let ugf = -1
  let phase_ugf = 0
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase when mag=0 fall=1
  let gain = mag[0]
  if ugf > 0
    let margin = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6
    echo "vsat_loop $case: unity gain at $&ugf_mhz MHz, phase margin $&margin deg, loop gain $&gain dB"
    if margin < worst
      let worst = margin
    end
  else
    echo "vsat_loop $case: the loop gain never crossed 0 dB"
    let worst = -1
  end
  if gain < lowest
    let lowest = gain
  end
end

* report the worst case
if worst > 0
  echo "phase_margin_deg = $&worst"
  echo "gain_db = $&lowest"
end
.endc
.end
