* free-node run's per-period charges, also run by tests/model/test_free_meas.sh
* The deck gives the filter's charge, Cz v(cz) + Cp v(vtune), as the vector charge and the run's
* compares as periods_value. Compare k is at 10 + 10 k ns.
.control
* charge from 3 ns before each compare edge to 4.5 ns after it, clear of the bw moves
* A failed meas keeps the value of the last one that worked, so a window past the end of the run
* is caught by its time.
let charges = vector(periods_value)*0
let k = 0
let failed = 0
let run_end = time[length(time) - 1]
while k < periods_value
  let from = 7e-9 + k*10e-9
  let to = from + 7.5e-9
  let q_from = 1
  let q_to = 1
  meas tran q_from find charge at=$&from
  meas tran q_to find charge at=$&to
  let failed = failed + (abs(q_from) gt 0.5) + (abs(q_to) gt 0.5) + (to gt run_end)
  let charges[k] = q_to - q_from
  let k = k + 1
end
if failed > 0
  echo "pump_free: $&failed measures failed"
  quit 1
end
echo "charges $&charges" > pump_free.txt
.endc
