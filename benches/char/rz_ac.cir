* Rz in each state and Cz, the array and capacitors alone at mid window

.param state=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbw1 bw1 0 {state >= 1 ? vdd : 0}
Vbw2 bw2 0 {state >= 2 ? vdd : 0}
Vbw3 bw3 0 {state >= 3 ? vdd : 0}
Vbw4 bw4 0 {state >= 4 ? vdd : 0}
Vbw5 bw5 0 {state >= 5 ? vdd : 0}
Vbw6 bw6 0 {state >= 6 ? vdd : 0}

* The array's cz end is held, so the current there is the resistor current alone.
Vtune tune 0 dc {vdd/2} ac 1
Vczhold czheld 0 dc {vdd/2}
Vrzsense czrz czheld 0
Xrz vdd vss bw1 bw2 bw3 bw4 bw5 bw6 tune czrz rzarray
Vczdrive czdrive 0 dc {vdd/2} ac 1
Vczsense czdrive czcaps 0
Xcaps vss czcaps tunecaps lfcaps
Vtunecaps tunecaps 0 {vdd/2}

.control
set noaskquit
let rz = vector(7)*0
let failed = 0
let cz = 0
foreach s 0 1 2 3 4 5 6
  alterparam state = $s
  reset
  ac lin 1 1e6 1e6
  let resistance = real(v(tune)/i(vrzsense))
  let const.rz[$s] = resistance
  if resistance < 100 or resistance > 1e6
    let const.failed = const.failed + 1
  end
  if $s = 0
    let const.cz = imag(i(vczsense)/v(czdrive))/(2*pi*1e6)
  end
end
setplot const
if failed > 0 or cz < 1e-12 or cz > 1e-10
  echo "rz_ac: Rz or Cz out of range"
  quit 1
end
echo "rz $&rz" > rz_ac.txt
echo "cz $&cz" >> rz_ac.txt
.endc
