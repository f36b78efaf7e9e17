* pump bench leg enable measures, also run by tests/meas/test_pump_enable_meas.sh
* The deck gives each leg's source and sink current as src0..src6 and snk0..snk6 and sets failed.
.control
* Each edge has 30 ns. A changing leg's settling time is the last time that it is more than 1 %
* of its on current away from its mean over the last 4 ns. A leg on both sides of the edge is
* judged from 1 ns after the edge against its mean over the 3 ns before. The logic moves bw on
* fb's falling edge, 5 ns ahead of the next compare, so the switching glitch inside the first
* ns is printed on its own.
set worst_enable = 0
set worst_disturb = 0
set worst_glitch = 0
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $edge <= 6
    let t0 = 10n + 30n * ($edge - 1)
    let on_before = $edge
    let on_after = $edge + 1
  else
    if $edge <= 12
      let t0 = 190n + 30n * ($edge - 7)
      let on_before = 14 - $edge
      let on_after = 13 - $edge
    else
      if $edge = 13
        let t0 = 370n
        let on_before = 1
        let on_after = 7
      else
        let t0 = 400n
        let on_before = 7
        let on_after = 1
      end
    end
  end
  let ta = t0 - 3n
  let tg = t0 + 1n
  let tf = t0 + 26n
  let tz = t0 + 30n
  foreach side src snk
    foreach leg 0 1 2 3 4 5 6
      let current = {$side}{$leg}
      let before = -1
      let final = -1
      meas tran before avg current from=$&ta to=$&t0
      meas tran final avg current from=$&tf to=$&tz
      if before < 0 or final < 0
        set failed = 1
      end
      let was_on = $leg lt on_before
      let is_on = $leg lt on_after
      if (was_on and before <= 0) or (is_on and final <= 0)
        set failed = 1
      end
      if was_on and is_on
        let move = abs(current - before) / before
        let peak = -1
        let glitch = -1
        meas tran peak max move from=$&tg to=$&tz
        meas tran glitch max move from=$&t0 to=$&tg
        if peak < 0 or glitch < 0
          set failed = 1
        end
        let previous = $worst_disturb
        if peak > previous
          set worst_disturb = $&peak
        end
        let previous = $worst_glitch
        if glitch > previous
          set worst_glitch = $&glitch
        end
      end
      if was_on ne is_on
        let on_current = (before + final + abs(before - final)) / 2
        let error = abs(current - final) / on_current - 0.01
        let settled = -1
        meas tran settled when error=0 cross=last from=$&t0 to=$&tz
        if settled < 0
          set failed = 1
        end
        let delay = settled - t0
        let previous = $worst_enable
        if delay > previous
          set worst_enable = $&delay
        end
      end
    end
  end
end
.endc
