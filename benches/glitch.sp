glitch: tune-node excursion at every bandwidth step, cpf with its oscillator load

* The deck holds cpf, the kit's devices and its standard cells only, so that it runs the same
* with the schematic cpf and with the drawn one alone.

.param level=0
.param vtune_start={level == 0 ? 0.3 : (level == 1 ? vdd/2 : vdd - 0.3)}

* corner values, told apart by the supply
.param corner={vdd < 1.17 ? 1 : (vdd > 1.23 ? 2 : 0)}

* PFD reset pulse, both-on time of up and dn at zero phase error: 0.39, 0.54 and 0.28 ns at typ,
* slow and fast (model bench, pump_seq run, schematic)
.param reset={corner == 1 ? 0.54n : (corner == 2 ? 0.28n : 0.39n)}

* oscillator tune port
* The osc bench measured 405.4, 393.0 and 430.7 fF at typ, slow and fast (sign-off run of
* revision 5df0220, schematic). Each side is chosen so that the kit's cap_cmim gives that value
* at its own corner (1.5 fF/um2 scaled by 1.0, 1.1 and 0.9, plus 40 aF/um of edge).
.param port_side={corner == 1 ? 15.38u : (corner == 2 ? 17.80u : 16.39u)}

* filter charge
* The trim reads the filter's charge as charge_cz times v(cz) plus charge_cp times v(vtune).
* charge_cz is Cz's four 64.5 um cap_cmim units by the same rule, and charge_cp the loop's
* planned Cp. An error in either
* scales the charge figures and moves no trim point.
.param charge_cz={4*(1.5e-3*(corner == 1 ? 1.1 : (corner == 2 ? 0.9 : 1.0))*64.5*64.5 + 40e-6*4*64.5)*1e-12}
.param charge_cp=1.0p

.csparam supply={vdd}
.csparam pulse_width={reset}
.csparam charge_cz={charge_cz}
.csparam charge_cp={charge_cp}

* KLU: on the extracted cpf, with its thousands of coupling capacitors, Sparse took 976 CPU-s
* at typ and KLU 600 CPU-s for the same figure to the last digit.
.option method=trap klu

Vdd vdd 0 {vdd}

* pump reference, sunk as the bias cell sinks it
* The bias cell's 10 uA unit (2u/4u) mirrored into icp gives the pump the cell's output
* resistance. Only the mirror's reference current is a bench source.
Iref vdd ref_gate 10u
Xref_diode ref_gate ref_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the bias cell's unit
Xref_sink icp ref_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit
Cw_ref_gate ref_gate 0 20f $ wire estimate
Cw_icp icp 0 20f $ wire estimate

* vmid through the bias cell's 40 kOhm divider, 20 kOhm seen from vmid
Vmid_source mid_source 0 {vdd/2}
Rmid mid_source vmid 20k
Cw_vmid vmid 0 30f $ wire estimate

* pump enabled, hold open, each from a kit buffer
Ven en_in 0 {vdd}
Xen en_cp en_in vdd 0 sg13g2_buf_1
Vhold hold_in 0 0
Xhold hold hold_in vdd 0 sg13g2_buf_1

* bandwidth code, wide at the start
* The control section steps these sources 5 ns after a compare edge, as fb's falling edge
* does, and each bit reaches cpf through two kit inverters. Each step goes through a 25 ps RC
* as the steering pulses do. Without it the simulator met the bare step at its last step size,
* and at 0.3 V at typ the one-step from 6 to 0 read -6.3 mV against -4.3 mV with a 20 ps step cap.
Vbw1 bw1_in 0 {vdd}
Vbw2 bw2_in 0 {vdd}
Vbw3 bw3_in 0 {vdd}
Vbw4 bw4_in 0 {vdd}
Vbw5 bw5_in 0 {vdd}
Vbw6 bw6_in 0 {vdd}
Rbw_edge1 bw1_in bw1_edge 1k
Cbw_edge1 bw1_edge 0 25f
Xbw_first1 bw1_n bw1_edge vdd 0 sg13g2_inv_1
Xbw_out1 bw1 bw1_n vdd 0 sg13g2_inv_1
Cw_bw1 bw1 0 10f $ wire estimate
Rbw_edge2 bw2_in bw2_edge 1k
Cbw_edge2 bw2_edge 0 25f
Xbw_first2 bw2_n bw2_edge vdd 0 sg13g2_inv_1
Xbw_out2 bw2 bw2_n vdd 0 sg13g2_inv_1
Cw_bw2 bw2 0 10f $ wire estimate
Rbw_edge3 bw3_in bw3_edge 1k
Cbw_edge3 bw3_edge 0 25f
Xbw_first3 bw3_n bw3_edge vdd 0 sg13g2_inv_1
Xbw_out3 bw3 bw3_n vdd 0 sg13g2_inv_1
Cw_bw3 bw3 0 10f $ wire estimate
Rbw_edge4 bw4_in bw4_edge 1k
Cbw_edge4 bw4_edge 0 25f
Xbw_first4 bw4_n bw4_edge vdd 0 sg13g2_inv_1
Xbw_out4 bw4 bw4_n vdd 0 sg13g2_inv_1
Cw_bw4 bw4 0 10f $ wire estimate
Rbw_edge5 bw5_in bw5_edge 1k
Cbw_edge5 bw5_edge 0 25f
Xbw_first5 bw5_n bw5_edge vdd 0 sg13g2_inv_1
Xbw_out5 bw5 bw5_n vdd 0 sg13g2_inv_1
Cw_bw5 bw5 0 10f $ wire estimate
Rbw_edge6 bw6_in bw6_edge 1k
Cbw_edge6 bw6_edge 0 25f
Xbw_first6 bw6_n bw6_edge vdd 0 sg13g2_inv_1
Xbw_out6 bw6 bw6_n vdd 0 sg13g2_inv_1
Cw_bw6 bw6 0 10f $ wire estimate

* steering pulses
* The control section steps these sources at each edge. A 25 ps RC gives each step an edge
* before the inv_2 and the PFD's own inv_4 output stage.
Vup up_in 0 0
Vupb upb_in 0 {vdd}
Vdn dn_in 0 0
Vdnb dnb_in 0 {vdd}
Rup_edge up_in up_edge 1k
Cup_edge up_edge 0 25f
Rupb_edge upb_in upb_edge 1k
Cupb_edge upb_edge 0 25f
Rdn_edge dn_in dn_edge 1k
Cdn_edge dn_edge 0 25f
Rdnb_edge dnb_in dnb_edge 1k
Cdnb_edge dnb_edge 0 25f
Xup_first up_n up_edge vdd 0 sg13g2_inv_2
Xup_out up up_n vdd 0 sg13g2_inv_4
Cw_up up 0 10f $ wire estimate
Xupb_first upb_n upb_edge vdd 0 sg13g2_inv_2
Xupb_out upb upb_n vdd 0 sg13g2_inv_4
Cw_upb upb 0 10f $ wire estimate
Xdn_first dn_n dn_edge vdd 0 sg13g2_inv_2
Xdn_out dn dn_n vdd 0 sg13g2_inv_4
Cw_dn dn 0 10f $ wire estimate
Xdnb_first dnb_n dnb_edge vdd 0 sg13g2_inv_2
Xdnb_out dnb dnb_n vdd 0 sg13g2_inv_4
Cw_dnb dnb 0 10f $ wire estimate

* pump and filter, loaded by the oscillator's tune port
Xdut vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf
Xport vtune 0 cap_cmim w={port_side} l={port_side}
Cw_vtune vtune 0 30f $ wire estimate

* The tune node starts at its level. Cz's node follows it through Rz in the operating point.
.ic v(vtune)={vtune_start}

* One transient per tune level walks the sequencer's moves: the one-step from 6 to 0, single
* steps up to 6 and down to 0, and the hop from 0 to 6. Every 10 ns up and dn are both on for
* the PFD's reset pulse, with one of them leading by the state's offset.
*
* Trim: 5 ns after each compare edge the run stops and reads the filter's charge. The charge of
* the period just ended is the pump's net charge at a free tune node. The first period of a
* state, which holds the move, is not used, nor any period under 4 fC in which vtune less Cz's
* node moved 1 mV or more, while the filter still relaxes from the move. A reading is the mean
* of two periods at one offset, or a single period over 4 fC, and a reading of 2 fC or more
* moves the offset by a secant step. A smaller one waits for vtune instead, because in states 0
* to 2 each step restarts a settling of five to seven periods. The first step takes a slope of
* 70 % of the state's current, later ones the last two readings that differ by over 2 fC. Single
* periods scatter by about 2 fC in the wide state at the window's ends, hence the mean of two,
* and in states 1 and 2 the slope at a free node reached five times the state's current at typ.
* A state starts from its offset at this level's last visit. On a first visit after a single
* step it starts from the state before plus the difference between the two at the level before,
* after the one-step from its offset at the level before, and otherwise from the state before or
* from zero. Offsets are kept on a 0.1 ps grid within 500 ps.
*
* Hold: a state moves on once its last two pulses had the same offset, their periods carried
* under 2 fC on average and vtune at the stop moved under 0.3 mV since the one before, which is
* the old state settled on its periodic trajectory. A state that has not settled after 20
* pulses keeps its offset for one more and then moves, and glitch.awk counts it as untrimmed,
* or fails beyond 10 fC or 1 mV.
*
* Switch: at the stop after a move the deck finds when the on gate of the highest branch that the
* move switches crossed vdd/2, and lists that delay after the move for glitch.awk, which swaps
* the residue's time constant from there. It is about 0.2 ns at typ.
*
* glitch_schedule.txt lists every pulse and move for glitch.awk, and glitch_levelN.txt holds
* time, vtune, Cz's node and the replica amplifier's ntail and ptail at the simulator's points.
.control
set noaskquit
set wr_singlescale
set width=200

let period = 10e-9
let first_compare = 2e-9
let move_phase = 5e-9
echo "period $&period" > glitch_schedule.txt
echo "move_phase $&move_phase" >> glitch_schedule.txt
echo "cz $&charge_cz" >> glitch_schedule.txt
echo "cp $&charge_cp" >> glitch_schedule.txt

* each state's offset at the level before, for first visits
let level_offset = vector(7) * 0
let level_known = vector(7) * 0

foreach lev 0 1 2
  alterparam level = $lev
  reset
  delete all

  * start: wide state, pump idle, stopped just before the first compare edge
  stop when time = 1e-9
  tran 10p 3u 0 500p

  * An extracted cpf whose nets lost their schematic names would otherwise run to its end on
  * errors.
  let probed = 0
  let probed = length(v(xdut.cz)) + length(v(xdut.xpump.ntail)) + length(v(xdut.xpump.ptail))
  if probed = 0
    echo "glitch: cpf has no net cz, xpump.ntail or xpump.ptail to probe"
    quit 1
  end
  let probed = 0
  let probed = length(v(xdut.xzero.on1)) + length(v(xdut.xzero.on2)) + length(v(xdut.xzero.on3)) + length(v(xdut.xzero.on4)) + length(v(xdut.xzero.on5)) + length(v(xdut.xzero.on6))
  if probed = 0
    echo "glitch: cpf has no net xzero.on1 to xzero.on6 to probe"
    quit 1
  end

  compose sequence values 6 0 1 2 3 4 5 6 5 4 3 2 1 0 6
  let move = 0
  let moves = length(sequence) - 1
  let state = sequence[0]
  let offset_of = vector(7) * 0
  let known = vector(7) * 0
  let slope_of = 0.7e11 * 2 ^ vector(7)
  let offset = 0
  let offset_before = 0
  let have_reading = 0
  let reading_offset = 0
  let reading_charge = 0
  let charge_last = 0
  let charge_before = 0
  let charge_period = 0
  let vtune_before = 0
  let residue_before = 0
  let pulse = 0
  let compare = first_compare
  let done = 0
  let level_number = $lev + 1
  let half_supply = supply / 2
  let switch_pending = 0
  let switch_from = 0
  let switch_to = 0
  let switch_branch = 6

  while done = 0
    let pulse = pulse + 1
    echo "pulse $&level_number $&compare $&state $&offset" >> glitch_schedule.txt

    * edges: the leading side first, both off after the reset pulse, then the period's sample
    * A stop time passes through the control section's numbers with six digits, which would
    * round the leading edge to 1 ps, or 10 ps after 1 us. Its time is therefore written as the
    * whole ns before the compare edge and the femtoseconds after it.
    let lead_whole = floor(compare / 1e-9 + 0.5) - 1
    let lead_part = 1e6 - floor(abs(offset) / 1e-15 + 0.5)
    set lead_whole_text = "$&lead_whole"
    set lead_part_text = "$&lead_part"
    let falling = compare + pulse_width
    let sample_time = compare + move_phase
    * events: 0 the leading edge, 1 the compare edge, 2 the pulses' end, 3 the sample
    foreach event 0 1 2 3
      let event_used = 1
      if $event = 0
        let event_used = 0
        if abs(offset) > 0
          let event_used = 1
        end
        set stop_text = "{$lead_whole_text}.{$lead_part_text}e-9"
        let stop_at = lead_whole * 1e-9 + lead_part * 1e-15
      end
      if $event = 1
        set stop_text = "$&compare"
        let stop_at = compare
      end
      if $event = 2
        set stop_text = "$&falling"
        let stop_at = falling
      end
      if $event = 3
        set stop_text = "$&sample_time"
        let stop_at = sample_time
      end
      if event_used = 1
        * The simulator lands on the stop's breakpoint, but where another breakpoint lies
        * within its least spacing (the time step cap times 5e-5, 25 fs) before it, it lands
        * there instead and an exact stop never holds; the run then went to its end. The
        * second stop holds from 30 fs before the time to the time itself, and the loop
        * resumes until the run is within 30 fs of it. Its lower end is written as whole ns
        * and femtoseconds, as the leading edge is; every stop time here lies on a whole ns
        * or at least 0.1 ns past one.
        let stop_whole = floor(stop_at / 1e-9 + 1e-6)
        let stop_part = floor((stop_at - stop_whole * 1e-9) / 1e-15 + 0.5)
        if stop_part < 1e5
          if stop_part > 0
            echo "glitch: a stop at $&stop_at s can't be written to the femtosecond"
            quit 1
          end
          let stop_whole = stop_whole - 1
          let stop_part = 1e6
        end
        let stop_part = stop_part - 30
        set stop_whole_text = "$&stop_whole"
        set stop_part_text = "$&stop_part"
        set stop_low_text = "{$stop_whole_text}.{$stop_part_text}e-9"
        stop when time = {$stop_text}
        stop when time le {$stop_text} when time ge {$stop_low_text}
        let stop_now = 0
        while stop_now < stop_at - 30e-15
          resume
          let stop_now = time[length(time) - 1]
          if stop_now > stop_at + 1e-15
            echo "glitch: level $&level_number passed its stop at $&stop_at s"
            quit 1
          end
        end
        if $event = 0
          if offset > 0
            alter vup dc = $&supply
            alter vupb dc = 0
          else
            alter vdn dc = $&supply
            alter vdnb dc = 0
          end
        end
        if $event = 1
          if offset <= 0
            alter vup dc = $&supply
            alter vupb dc = 0
          end
          if offset >= 0
            alter vdn dc = $&supply
            alter vdnb dc = 0
          end
        end
        if $event = 2
          alter vup dc = 0
          alter vupb dc = $&supply
          alter vdn dc = 0
          alter vdnb dc = $&supply
        end
      end
    end

    * charge of the period that the sample's stop ends
    let last = length(time) - 1
    let vtune_now = v(vtune)[last]
    let residue_now = vtune_now - v(xdut.cz)[last]
    let charge_now = charge_cz * v(xdut.cz)[last] + charge_cp * vtune_now
    let charge_period = (charge_now - charge_before) / 1e-15
    let vtune_step = vtune_now - vtune_before
    let residue_step = residue_now - residue_before
    let charge_before = charge_now
    let vtune_before = vtune_now
    let residue_before = residue_now
    let compare = compare + period

    * time of the move's switching, at the on gate of the highest branch that it moves
    if switch_pending = 1
      set branch_text = "$&switch_branch"
      let switch_time = 0
      meas tran switch_time when v(xdut.xzero.on{$branch_text})=$&half_supply cross=1 from=$&switch_from to=$&switch_to
      let switch_delay = switch_time - switch_from
      if switch_delay <= 0
        echo "glitch: level $&level_number has no switch edge after the move at $&switch_from s"
        quit 1
      end
      echo "switch $&level_number $&switch_delay" >> glitch_schedule.txt
      let switch_pending = 0
    end

    * the last hop's first period, then the run ends
    if move = moves
      let done = 1
    end

    if done = 0
      * a reading: two periods at one offset, or one period far off
      let reading = 0
      let mean = charge_period
      if pulse >= 2
        if abs(charge_period) > 4
          let reading = 1
        end
        if pulse >= 3
          if offset = offset_before
            let mean = (charge_period + charge_last) / 2
            let reading = 1
          end
        end
      end
      if abs(residue_step) > 1e-3
        if abs(charge_period) <= 4
          let reading = 0
        end
      end

      let settled = 0
      if pulse >= 3
        if offset = offset_before
          if abs(mean) < 2
            if abs(vtune_step) < 0.3e-3
              let settled = 1
            end
          end
        end
      end
      if pulse >= 20
        if settled = 0
          if offset = offset_before
            echo "glitch: level $&level_number state $&state has not settled: $&mean fC, $&vtune_step V"
            let settled = 1
          end
        end
        let reading = 0
      end

      let charge_last = charge_period
      let offset_before = offset
      if settled = 1
        * move to the next state at this stop
        echo "trim: level $&level_number state $&state offset $&offset s drift $&mean fC after $&pulse pulses"
        let offset_of[$&state] = offset
        let known[$&state] = 1
        let move = move + 1
        let previous = state
        let state = sequence[$&move]
        echo "move $&level_number $&sample_time $&previous $&state" >> glitch_schedule.txt
        let switch_pending = 1
        let switch_from = sample_time
        let switch_to = sample_time + 4e-9
        let switch_branch = state
        if previous > state
          let switch_branch = previous
        end
        let bit = supply * (state >= 1)
        alter vbw1 dc = $&bit
        let bit = supply * (state >= 2)
        alter vbw2 dc = $&bit
        let bit = supply * (state >= 3)
        alter vbw3 dc = $&bit
        let bit = supply * (state >= 4)
        alter vbw4 dc = $&bit
        let bit = supply * (state >= 5)
        alter vbw5 dc = $&bit
        let bit = supply * (state >= 6)
        alter vbw6 dc = $&bit
        if abs(state - previous) > 1
          let offset = 0
        end
        if known[$&state] = 0
          if level_known[$&state] = 1
            if abs(state - previous) > 1
              let offset = level_offset[$&state]
            else
              if level_known[$&previous] = 1
                let offset = offset + level_offset[$&state] - level_offset[$&previous]
              end
            end
            let offset = 1e-13 * floor(offset / 1e-13 + 0.5)
            if offset > 500e-12
              let offset = 500e-12
            end
            if offset < -500e-12
              let offset = -500e-12
            end
          end
        end
        if known[$&state] = 1
          let offset = offset_of[$&state]
        end
        let offset_before = offset
        let have_reading = 0
        let pulse = 0
      else
        * secant step, the slope from this reading and the one before
        if reading = 1
          if abs(mean) >= 2
            if have_reading = 1
              let change = offset - reading_offset
              let difference = mean - reading_charge
              if abs(difference) > 2
                if abs(change) < 0.05e-12
                  let change = 0.05e-12
                end
                let measured = difference / change
                let nominal = 1e11 * 2 ^ state
                if measured > 0.05 * nominal
                  if measured < 10 * nominal
                    let slope_of[$&state] = measured
                  end
                end
              end
            end
            let reading_offset = offset
            let reading_charge = mean
            let have_reading = 1
            let step = -mean / slope_of[$&state]
            if step > 100e-12
              let step = 100e-12
            end
            if step < -100e-12
              let step = -100e-12
            end
            let offset = 1e-13 * floor((offset + step) / 1e-13 + 0.5)
            if offset > 500e-12
              let offset = 500e-12
            end
            if offset < -500e-12
              let offset = -500e-12
            end
          end
        end
      end
    end
  end

  wrdata glitch_level{$lev}.txt v(vtune) v(xdut.cz) v(xdut.xpump.ntail) v(xdut.xpump.ptail)
  let level_offset = offset_of
  let level_known = known
end
.endc
.end
