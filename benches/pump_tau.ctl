* pump bench dummy-node time constant, also run by tests/meas/test_pump_tau_meas.sh
* The deck gives the dummy node and the output as tau_dummy and tau_out, the time of the
* output's step and the end of the run as tau_step and tau_end, and sets failed.
.control
* The dummy node's lag behind the output is read against its offset over the 2 ns before the
* step, as a share of the step. The time constant runs from the step to the last moment that
* the lag is more than 1/e, and the lag must stay under 1/e over the last 10 ns of the run.
let tau_ahead = tau_step - 2n
let run_end = 0
let run_end = time[length(time) - 1]
if tau_end > run_end + 1p
  echo "pump: the step run ended early"
  set failed = 1
end
* Times go into meas rounded to seven digits, so the last window stops 1 ps inside the run.
let tau_stop = tau_end
if tau_stop > run_end - 1p
  let tau_stop = run_end - 1p
end
let tau_tail = tau_stop - 10n
let tau_offset = 1e99
let tau_out_before = 1e99
let tau_out_after = 1e99
let tau_gap = tau_dummy - tau_out
meas tran tau_offset avg tau_gap from=$&tau_ahead to=$&tau_step
meas tran tau_out_before avg tau_out from=$&tau_ahead to=$&tau_step
meas tran tau_out_after avg tau_out from=$&tau_tail to=$&tau_stop
if abs(tau_offset) > 1e90 or abs(tau_out_before) > 1e90 or abs(tau_out_after) > 1e90
  set failed = 1
  let tau_out_after = 1
  let tau_out_before = 0
end
let tau_size = tau_out_after - tau_out_before
if abs(tau_size) < 1m
  echo "pump: the output did not step"
  set failed = 1
  let tau_size = 1
end
let tau_excess = abs(tau_gap - tau_offset) / abs(tau_size) - exp(-1)
let tau_left = 1
meas tran tau_left max tau_excess from=$&tau_tail to=$&tau_stop
if tau_left >= 0
  echo "pump: the dummy node did not follow the output step"
  set failed = 1
end
let tau_settled = -1
meas tran tau_settled when tau_excess=0 cross=last from=$&tau_step to=$&tau_stop
if tau_settled <= tau_step
  set failed = 1
end
let tau_ns = (tau_settled - tau_step) * 1e9
set dummy_tau_ns = $&tau_ns
.endc
