# Swallow counter: mc setup at the prescaler

The prescaler retimes mc in a CML flip-flop that samples it shortly before each rising edge of out. mc must therefore settle within the output period less 225 ps after a rising edge of out, which is 420 ps at 3.1 GHz in a divide-by-2 cycle.

In the first version the mc flop ran on the buffered internal clock and drove mc through a kit buf_2. In the divider bench at typ and 3.0 GHz, mc changed 293 ps after the rising edge of out, which is inside the window at typ but leaves little for the slow corner, where the clock buffer and the buffer on mc both slow down.

The mc flop now takes clk ahead of the clock buffer and drives mc from its own output inverter, and the buf_2 is gone. The counter stages still run on the buffered clock, which only delays the decode input of the mc flop and so adds hold margin. The table gives the delay from the rising edge of out to the change of mc (schematic, ad hoc copies of the divider bench with blocks/presc.spice as it stood then).

| Run | mc rising (ps) | mc falling (ps) | Limit at 3.1 GHz (ps) |
|---|---|---|---|
| typ, 3.0 GHz | 108 | 162 | 420 |
| slow, 3.1 GHz | 150 | 214 | 420 |

The fast corner was not measured this way. The divider bench counts 30 and 31 there, as it does at typ and slow.
