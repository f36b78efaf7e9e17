* Small-signal resonance of every band at mid window
.include tank.cir
Vb0 b0_src 0 {supply}
Vb1 b1_src 0 {supply}
Vb2 b2_src 0 {supply}
Vb3 b3_src 0 {supply}
Vtune tune_src 0 {supply/2}

* The pairs make the tank's conductance negative at this operating point, so we look for the
* zero of the susceptance, which stays smooth enough to interpolate on a 70 MHz grid.
Iprobe tp tn dc 0 ac 1
.option klu

.control
set noaskquit
let freq = vector(16)*0
let failed = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  foreach bit 0 1 2 3
    let level = supply
    if floor(code/2^$bit) - 2*floor(code/2^($bit + 1)) > 0.5
      let level = 0
    end
    alter vb$bit dc = $&level
  end
  ac lin 21 2.4e9 3.8e9
  let susceptance = imag(1/(v(tn) - v(tp)))
  let fres = -1
  meas ac fres when susceptance=0 cross=1
  if fres < 0
    echo "bandtemp: no small-signal resonance in band $k"
    let const.failed = const.failed + 1
  end
  let const.freq[$k] = fres
end
setplot const
if failed > 0
  quit 1
end
echo "ac $&freq" > ac.txt
.endc
