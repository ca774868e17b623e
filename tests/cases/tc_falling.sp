synthetic reference that falls with temperature, through the tc lines
* A divider of two 1 kOhm resistors from 1 V, the upper one with tc1 = 1e-3
* from 27 C. Hand: VREF is 1000 / (1000 (1 + tc1 (T - 27)) + 1000), so the box
* TC over -40 to 125 C, against 0.5 V at 27 C, is 493.2 ppm/C. The lines from
* .control on are tc.sp's. Needs no models.
vsource top 0 1
rupper top vref 1k tc1=1e-3
rlower vref 0 1k
.option tnom=27

.control
* The box TC is a small difference of thirteen operating points. At the
* default reltol the binned set's ss corner read 105.65 or 107.16 ppm/C with
* the -40 C point reached along different paths, against 108.62 at 1e-5.
* make models runs the sections after this one in the same process, so the
* default is set back at the end.
option reltol=1e-5
option temp=27
op
let value = v(vref)
set nominal = "$&value"
set highest = "$&value"
set lowest = "$&value"

foreach celsius -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$celsius
  op
  let value = v(vref)
  if value gt $highest
    set highest = "$&value"
  end
  if value lt $lowest
    set lowest = "$&value"
  end
end

let tc_ppm = ($highest - $lowest) / ($nominal * 165) * 1e6
echo "vref_27 = $nominal"
echo "tc_ppm = $&tc_ppm"
option reltol=1e-3
.endc
.end
