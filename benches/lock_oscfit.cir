* Oscillator frequency at a fixed tune voltage, over 30 cycles from the 30th
.tran 6p 23n 0 6p
.control
run
meas tran t_a when v(tp)=v(tn) rise=30
meas tran t_b when v(tp)=v(tn) rise=60
echo "fit $&t_a $&t_b" > fit.txt
.endc
