* sharing runs' per-period charges into the held tune node, also run by tests/model/test_sharing_meas.sh
* The deck gives the current into the held node as the vector into. Compare k is at 5 + 10 k ns.

* Gear, not trap: a capacitor with a small series resistance on the held node (cap_cmim has
* 55 mOhm) rings from one time point to the next under trap after each tune step, which moved
* a window's charge by up to 21 fC (state 3 at slow with 6.25 pF more on vtune).
.option method=gear

.control
* charge from 3 ns before each compare edge to 4.5 ns after it
* A failed meas keeps the value of the last one that worked, so a window past the end of the run
* is caught by its time.
let charges = vector(5)*0
let failed = 0
let run_end = time[length(time) - 1]
foreach k 0 1 2 3 4
  let from = 2e-9 + $k*10e-9
  let to = from + 7.5e-9
  let charge = 1
  meas tran charge integ into from=$&from to=$&to
  let failed = failed + (abs(charge) gt 1e-9) + (to gt run_end)
  let charges[$k] = charge
end
if failed > 0
  echo "pump_sharing: $&failed measures failed"
  quit 1
end
echo "charges $&charges" > pump_sharing.txt
.endc
