# Divider bench: figure lines

The first run of the divider bench echoed its results as `divider.ratio30 = 30`, and the sign-off run read none of them. It takes lines of the form `name = number` and puts the bench name in front itself, and a prefix with a dot is only understood in ngspice's own plot form (such as `tran1.`). The bench now echoes `ratio30 = 30`, which is reported as divider.ratio30.

Note that every `meas` result line is read the same way, so the edge times and the sampled levels (t_band3_up, n31_up_before and the others) also show up as figures of the bench. No row judges them.
