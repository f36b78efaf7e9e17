* pump bench net charge at zero phase error, also run by tests/meas/test_pump_qnet_meas.sh
* The deck gives the current into the pump's output as into_out and sets failed.
.control
* State s is counted over the 10 ns from 6 + 20 s ns, its second period after bw moved.
set qnet_max = 0
* A window past the end of the run reads short instead of failing, so the end is checked.
* Times go into meas rounded to seven digits, so the last window stops 1 ps inside the run.
let run_end = 0
let run_end = time[length(time) - 1]
foreach state 0 1 2 3 4 5 6
  let t0 = 6n + 20n * $state
  let t1 = t0 + 10n
  let late = t1 - run_end
  if t1 > run_end - 1p
    let t1 = run_end - 1p
  end
  let charge = 1e99
  meas tran charge integ into_out from=$&t0 to=$&t1
  if abs(charge) > 1e90 or late > 1p
    set failed = 1
  end
  let charge_fc = charge * 1e15
  set qnet{$state} = $&charge_fc
  let magnitude = abs(charge_fc)
  let previous = $qnet_max
  if magnitude > previous
    set qnet_max = $&magnitude
  end
end
.endc
