* Oscillator frequency at a fixed tune voltage, over 60 cycles from the 20th
.tran 6p 30n 0 6p
.control
run
meas tran t_a when v(tp)=v(tn) rise=20
meas tran t_b when v(tp)=v(tn) rise=80
echo "fit $&t_a $&t_b" > fit.txt
.endc
