* pump bench power-down release measure, also run by tests/meas/test_pump_pdstart_meas.sh
* The deck gives the pump's output current as pd_out, the release and end times as t_pd_release
* and t_pd_end, and sets failed.
.control
* The start time runs from pd's fall to the last moment that the output is more than 1 % from
* its mean over the last 0.5 us. That mean must itself have settled to 0.2 %.
let t_final = t_pd_end - 0.5e-6
let pd_final = -1
let pd_low = -1
let pd_high = -1
meas tran pd_final avg pd_out from=$&t_final to=$&t_pd_end
meas tran pd_low min pd_out from=$&t_final to=$&t_pd_end
meas tran pd_high max pd_out from=$&t_final to=$&t_pd_end
if pd_final <= 0 or pd_low < 0 or pd_high - pd_low > 0.002 * pd_final
  echo "pump: the current after the power-down release did not settle"
  set failed = 1
  let pd_final = 1
end
let pd_error = abs(pd_out - pd_final) / pd_final - 0.01
let pd_settled = -1
meas tran pd_settled when pd_error=0 cross=last from=$&t_pd_release to=$&t_pd_end
if pd_settled <= t_pd_release
  set failed = 1
end
let pd_start = (pd_settled - t_pd_release) * 1e6
set pd_start_us = $&pd_start
.endc
