* Tune-port capacitance, taken as the osc bench takes it. vtune ramps across
* the window from 6 ns to 12 ns, and the charge is counted between rising zero
* crossings that bracket the ramp and 12 ns of gate relaxation after it.
.tran 6p 24.5n 0 6p
.control
run
let vd = v(tp) - v(tn)
meas tran t_a when vd=0 rise=1 td=5.5n
meas tran t_b when vd=0 rise=1 td=24n
meas tran q_tune integ i(vtune) from=$&t_a to=$&t_b
echo "ctune $&t_a $&t_b $&q_tune" > fit.txt
.endc
