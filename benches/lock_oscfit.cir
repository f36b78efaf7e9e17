* Oscillator frequency at a fixed tune voltage, over 20 cycles from the 20th.
* A 0.1 pC kick on tp starts the tank at once, as in the tune-port run, and
* brings the window within 30 ppm of cycles 80 to 110 (hand runs at typ).
Ikick 0 tp pwl(0 0 50p 0 100p 1m 150p 0)
.tran 6p 15n 0 6p
.control
run
meas tran t_a when v(tp)=v(tn) rise=20
meas tran t_b when v(tp)=v(tn) rise=40
echo "fit 20 $&t_a $&t_b" > fit.txt
.endc
