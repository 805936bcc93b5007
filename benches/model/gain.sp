* Fujev model block run, the gain decision against the loaded REF

* The core alone, with BUF and VSAT from sources, over frames of 40 us. The
* auto-zero of the first frame's store sets the comparator's zero at V*, and
* the second frame's gain decision loads REF from VSAT and compares BUF with
* it at strobe A, and again at strobe B after VTH's hysteresis step. A search
* halves a bracket of BUF - VSAT until each strobe's flip is known within
* 0.5 mV. The OTA's balance at the loaded REF is not the one stored at V*,
* and the OTA's output-to-REF capacitor acts on every change of REF after the
* load opens, so both flips are measured rather than taken from VSAT and
* from dhys.
.param tframe=40u t0=2u

* supplies, the loaded level and the memory buffer's level
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSAT vsat 0 {vsat_column}
VBUF buf_src 0 {vsat_column}
RBUF buf_src buf 1k

* column bias and frame drive
XCOL vbn vbp vcasn vddh 0 fujev_column
XDRV tx rst ovf vrst enfe enrd smp1 smp2 phi1_n vth sat load_n
+ az azi_n stb_up stb_dn stb_sata stb_satb cpy store clr
+ fujev_drive tframe={tframe} t0={t0}

* core with the pixel's wire load on BUF and the latch input on CMP
XCORE buf out phi1_n enrd vbn vbp vcasn vsat vth sat load_n az
+ azi_n cmp vddh vdd 0 fujev_core
CWBUF buf 0 2f
CCMP cmp 0 2f

.csparam frame_length={tframe} frame_start={t0} vsat_level={vsat_column} vdd_level={vdd}
.tran 20n {t0+tframe+28u}
.save v(cmp)

.control
set num_threads=1
let ta = frame_start + frame_length + 26.15u
let tb = frame_start + frame_length + 27.95u
let half = vdd_level / 2
let loa = -0.128
let hia = 0.064
let lob = loa
let hib = hia
let runs = 0
let bad = 0
let undecided = 0
let cmpa = -1
let cmpb = -1
* both ends of the bracket first, then halve strobe A's bracket and then
* strobe B's; every run narrows both where it falls inside them. CMP low
* chooses S2. Either end deciding the wrong way, or undecided within 30 % of
* VDD of CMP's midpoint, is a bad bracket; undecided runs inside it are
* counted and printed.
let v = loa
while runs < 100
  if runs = 1
    let v = hia
  end
  if runs > 1
    if hia - loa > 0.0005
      let v = (loa + hia) / 2
    else
      if hib - lob > 0.0005
        let v = (lob + hib) / 2
      else
        break
      end
    end
  end
  let level = vsat_level + v
  alter vbuf dc = $&level
  run
  let cmpa = -1
  let cmpb = -1
  meas tran cmpa find v(cmp) at=$&ta
  meas tran cmpb find v(cmp) at=$&tb
  let halfway = 0
  if abs(cmpa - half) < 0.3 * vdd_level
    let halfway = halfway + 1
  end
  if abs(cmpb - half) < 0.3 * vdd_level
    let halfway = halfway + 1
  end
  let undecided = undecided + halfway
  if runs < 2
    let bad = bad + halfway
  end
  if runs = 0
    if cmpa > half
      let bad = bad + 1
    end
    if cmpb > half
      let bad = bad + 1
    end
  end
  if runs = 1
    if cmpa < half
      let bad = bad + 1
    end
    if cmpb < half
      let bad = bad + 1
    end
  end
  if runs > 1
    if v > loa
      if v < hia
        if cmpa > half
          let hia = v
        else
          let loa = v
        end
      end
    end
    if v > lob
      if v < hib
        if cmpb > half
          let hib = v
        else
          let lob = v
        end
      end
    end
  end
  echo "gain: BUF - VSAT $&v V, CMP $&cmpa V at strobe A, $&cmpb V at strobe B"
  destroy all
  let runs = runs + 1
end
let sata = (loa + hia) / 2
let satb = (lob + hib) / 2
echo "model_read gain 1 sata $&sata satb $&satb runs $&runs bad $&bad undecided $&undecided"
.endc
.end
