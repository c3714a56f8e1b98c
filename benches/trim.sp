fusrec lower-corner trim search
.include electrode.spice
.include ../circuits/fusrec.spice
.include recording.spice

* Step the 16 codes at the run's temperature, pick the one closest to 1 Hz in
* log distance, then take that code to 0 C and 70 C.
.control
save v(out)
let supply = 0
op
let supply = v(vdd)
let corners = vector(16)
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  let level3 = bit3*supply
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  ac dec 20 5m 2k
  meas ac mid_db find vdb(out) at=1e3
  let corner_db = mid_db - 3
  let f_corner = -1
  meas ac f_corner when vdb(out)=$&corner_db rise=1
  let corners[code] = f_corner
  destroy all
  let code = code + 1
end

* Pick the code
let trim_code = -1
let best = 1e9
let code = 0
while code < 16
  if corners[code] > 0
    let distance = abs(ln(corners[code]))
    if distance < best
      let best = distance
      let trim_code = code
    end
  end
  let code = code + 1
end
let f_low_hz = corners[trim_code]
let f_low_code0_hz = corners[0]
let f_low_code7_hz = corners[7]
let f_low_code15_hz = corners[15]
print trim_code f_low_hz f_low_code0_hz f_low_code7_hz f_low_code15_hz
.endc
.end
