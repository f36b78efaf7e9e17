* stand-in for the spur bench's pump and filter, with a net charge a period set by the shift
* The shift (ns) is v(shift). Each period a 1 ns pulse puts charge_slope (C/ns) times the shift
* from charge_zero, plus charge_jump with the sign of that shift, on the tune node. A sine of no
* net charge gives the tune node its ripple. The caps are the weights the search is given.
.param charge_slope = 1.6e-13
.param charge_zero = -0.042
.param charge_jump = 0
Vshift shift 0 0
Vgate gate 0 pulse(0 1 2.5n 100p 100p 0.9n 10n)
Bpump 0 vtune i={v(gate)*(charge_slope*(v(shift) - charge_zero) + charge_jump*sgn(v(shift) - charge_zero))/1e-9}
Bripple 0 vtune i={2e-6*sin(2*pi*1e8*time)}
Cp vtune 0 1p
Xcpf vtune cpf
.subckt cpf vtune
Rz vtune cz 10k
Cz cz 0 25p
.ends
.ic v(vtune)=0.6 v(xcpf.cz)=0.6
