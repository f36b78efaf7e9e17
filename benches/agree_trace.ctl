* Agree step's trace: mean frequency over each reference period less 3.10 GHz, from v(residual),
* timed from the compare edge tref0 + 25 ps, into agree_residual.txt
* The run pauses every 50 ns to read the periods that it has finished. A stop time goes into the
* stop command with six digits, so the pause can come up to 5 ps early, and the check that the
* run has not stopped short allows 0.1 ns for that. It ends once the trace
* has stayed within 100 ppm for 0.15 us, or at the first period out of tolerance after
* fail_from_value (seconds from the first compare edge), which already settles too late for the
* row, and at the latest at tstop.
.control
let period = 10e-9
let first = tref0_value + 25e-12
let tolerance = 100e-6*3.1e9
let hold_periods = 15
let pause = 50e-9
let k = 0
let last_out = 0
let settled = 0
let late = 0
let ended = 0
let check = first + hold_periods*period
echo "# t_s f_hz_less_target" > agree_residual.txt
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
  if settled = 0
    delete all
    let check = check + pause
    if check < tstop_value
      stop when time > $&check
    else
      let ended = 1
    end
    resume
    let now = time[length(time) - 1]
    if now < check - 1e-10 and now < tstop_value - 1e-10
      echo "agree: the run stopped at $&now s, before its pause"
      quit 1
    end
  end
end
let span_us = k*period*1e6
echo "agree: $&k periods, run ended at $&span_us us"
rusage totiter traniter tranpoints
.endc
