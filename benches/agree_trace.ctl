* Agree step's trace: mean frequency over each reference period less 3.10 GHz, from v(residual),
* timed from the compare edge tref0 + 25 ps, into agree_residual.txt
* The run ends once the trace has stayed within 100 ppm for 0.15 us, or at the first period out
* of tolerance after fail_from_value (seconds from the first compare edge), which already settles
* too late for the row, and at the latest at tstop. It pauses only where one of these can first be
* decided: 15 periods after the last period out, and every period after fail_from_value. A stop
* time goes into the stop command with six digits, so each pause is set 20 ps past its compare
* edge, and the check that the run has not stopped short allows 0.1 ns.
.control
* A missing input leaves given at 0, since let fails on an unknown vector.
let given = 0
let given = tref0_value*0 + tstop_value*0 + fail_from_value*0 + 1
if given = 0
  echo "agree: tref0_value, tstop_value or fail_from_value is missing"
  quit 1
end
if tstop_value <= tref0_value or fail_from_value <= 0
  echo "agree: the run's times make no sense"
  quit 1
end

let period = 10e-9
let first = tref0_value + 25e-12
let tolerance = 100e-6*3.1e9
let hold_periods = 15
let margin = 20e-12
let late_from = floor(fail_from_value/period) + 1
let k = 0
let last_out = 0
let settled = 0
let late = 0
let ended = 0
let pauses = 0
echo "# t_s f_hz_less_target" > agree_residual.txt

* first pause
let target = hold_periods
if late_from < target
  let target = late_from
end
let check = first + target*period + margin
if check < tstop_value
  stop when time > $&check
else
  let ended = 1
end
run
let now = time[length(time) - 1]
if now < check - 1e-10 and now < tstop_value - 1e-10
  echo "agree: the run stopped at $&now s, before its pause"
  quit 1
end
let before = -1e30
meas tran before find v(residual) at=$&first
if before < -1e29
  echo "agree: phase not found at $&first"
  quit 1
end

while settled = 0
  let now = time[length(time) - 1]
  let done = floor((now - first)/period)
  while k < done
    let k = k + 1
    let at = first + k*period
    let after = -1e30
    meas tran after find v(residual) at=$&at
    if after < -1e29
      echo "agree: phase not found at $&at"
      quit 1
    end
    let t_end = k*period
    let offset = (after - before)/period
    echo "$&t_end $&offset" >> agree_residual.txt
    let before = after
    if abs(offset) > tolerance
      let last_out = k
      if t_end > fail_from_value
        let late = 1
        break
      end
    end
  end
  if k - last_out >= hold_periods
    let settled = 1
  end
  if ended = 1 or late = 1
    break
  end

  * next pause: the earlier of the hold's end and the next period that can be late
  if settled = 0
    let target = last_out + hold_periods
    let next_late = late_from
    if next_late < k + 1
      let next_late = k + 1
    end
    if next_late < target
      let target = next_late
    end
    delete all
    let check = first + target*period + margin
    if check < tstop_value
      stop when time > $&check
    else
      let ended = 1
    end
    let pauses = pauses + 1
    resume
    let now = time[length(time) - 1]
    if now < check - 1e-10 and now < tstop_value - 1e-10
      echo "agree: the run stopped at $&now s, before its pause"
      quit 1
    end
  end
end
let span_us = k*period*1e6
let now_us = time[length(time) - 1]*1e6
echo "agree: $&k periods, run ended at $&span_us us"
echo "agree: simulated to $&now_us us with $&pauses pauses"
rusage totiter traniter tranpoints
.endc
