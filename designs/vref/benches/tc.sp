vref box temperature coefficient from -40 to 125 C
vdd vdd 0 {vdd}
* The start-up bench's enable source: the dc analyses read its dc value, and
* the binned-set check runs the three benches on one circuit.
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
* ibias, the converter's bias, is drawn from vdd through vibias, so that the
* supply counts its current and i(vibias) reads it
vibias vdd ibias 0
xdut vdd 0 en vref ibias vref

.nodeset v(xdut.pbias)=0.57 v(xdut.nbias)=0.63 v(xdut.ncas)=0.92 v(xdut.x)=1.32
.nodeset v(xdut.su)=0
* g and vref take no guess: the tt guess of g sent the binned set's op at fs,
* -25 C into an overflow in the high_po model, and both follow x anyway.

* Each op opens a plot of its own, so the extremes are carried in variables.
* The deck sets its own temperatures and overrides the corner's.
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
