# Pump leg enable time

## Failure

A leg was enabled at its current-source gates. A disabled leg's gates sat at the rail, and bw joined them to the shared lines through 1 um pass devices: icp, a 10 uA diode, for the sources and nbias, the output of the 2 uA matching amplifier, for the sinks. When all six legs joined at once (nominal to wide, typ, schematic, up and dn held on, an ad hoc run of the old pump with the stimulus that the pump bench's enable case now uses), icp jumped from 0.67 V to 1.04 V and nbias fell from 0.44 V to 0.24 V. The 32-unit leg reached 1 % of its current after 1.69 us. Leg 0, which was already on, dropped from 99 uA to under 1 uA and took 1.56 us to come back within 1 %. Single steps gave the same picture on a smaller scale.

## Fix

Every source and sink now stays biased, and bw only steers. A disabled leg keeps its dummy switches closed, so its source current flows through the dummy node into its own sink. Each leg has its own steering driver gated by its enable, so no switch of a disabled leg toggles with up and dn. The replica amplifier's per-leg tails still switch with bw, because the amplifier would otherwise burn its whole wide-state bias in the nominal state. Their gates are switched on two lines of their own (apbias and anbias, 400 uA diodes), so the charge that a joining tail takes never reaches icp or nbias.

Four further changes were needed before the legs already on stayed within 1 %:

- Each switch now turns on fast and off slowly (a strong and a weak stage in its driver), so the dummy switch closes before the out switch opens. With equal edges both switches of a pair were briefly open, the source drain jumped towards vdd and kicked icp by about 27 mV through the source's gate-drain capacitance.
- An always-on pass gate delays each enb to match the inverter that makes en. An early enb had opened the dummy switch before the out switch closed.
- icp carries four 8.4 pF cap_cmim units. At the slow corner, where the switch edges are longest, the source drains of the 32-unit leg still kicked icp enough to move the legs already on by 2.8 % one nanosecond after the edge. 17 pF brought that to 1.1 % and 34 pF to 0.7 % (pump bench enable case, slow, schematic). The cost is a slower start of the pump current after power-down, about 3 us for the bias block's 10 uA to charge icp (a hand estimate, not simulated).
- The matching loop rang for about 30 ns after every kick on rep. A series 20 kOhm and 0.94 pF from rep to out damps it, and nbias now has 5.4 pF. A plain 20 kOhm resistor damped the loop as well, but it turned the amplifier's 3 mV offset into a 0.9 % match error.

## Alternatives

Steering disabled legs to the dummy node costs the whole wide-state pump current in every state. The pump bench's quiescent supply in the nominal state went from 0.37 mA to 7.5 mA at typ, about 8.6 mW more, so the locked power of 13.7 mW from the lock bench should come to about 22 mW against the specification's 35 mW. That is an estimate from the pump bench, because the lock bench has not been rerun on this pump.

A per-leg gate held by its own diode would cost only that diode's current. The sources would then be cut at their drains, and each enable would move the drain from the rail to its working point. For the 32-unit sink we estimate by hand about 0.13 pC through its gate-drain and channel capacitance onto nbias, roughly 25 mV on 5 pF, which is far more than 1 % of current, and the sinks can't get diodes of their own because nbias is what keeps up and dn matched. A fast pre-charge of the gate line runs into the same drain transient. We kept the steered legs.

## Figures

The pump bench prints enable_ns, the worst time for a changing leg to come within 1 % of its on current over every single step up and down and the all-on and all-off steps, for sources and sinks. enable_disturb_pct is the worst move of the legs that stay on, counted from 1 ns after the bw edge. The switching glitch inside that first nanosecond is printed as enable_glitch_pct. It does not reach the filter in use, because the logic changes bw on fb's falling edge, 5 ns before the next compare, when no leg is steered to out.

| Figure | typ | slow | fast |
|---|---|---|---|
| enable_ns | 1.04 | 1.38 | 1.01 |
| enable_disturb_pct | 0.08 | 0.71 | 0.12 |
| enable_glitch_pct | 1.3 | 1.0 | 1.4 |
| iq_ua_s0 | 7497 | 7355 | 7633 |

All are schematic figures from `signoff sim signoff/dipra.toml pump` at each corner.
