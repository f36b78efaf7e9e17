# Dipra registers

The logic (`rtl/dipra_ctrl.sv`) holds 27 byte registers behind a 4-wire SPI
port. They set the channel, start a calibration, hold the two stored band
codes and the seven step times, and report lock and reference status. The
register table is kept regular so that the C bring-up code can be generated
from it. Every field of more than one bit starts at bit 0 of its register or
of the byte pair that holds it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| fb | in | logic clock from the swallow counter, both edges used |
| rst_n | in | asynchronous reset from the pin, released through two flops on fb |
| ref_clk | in | 100 MHz reference, used only through a divide-by-4 toggle |
| refmiss | in | missing-reference flag of the PFD |
| spi_sclk, spi_cs_n, spi_mosi | in | SPI port |
| spi_miso | out | SPI read data |
| en_cp | out | pump enable |
| hold | out | hold switch, 1 ties vtune to vmid |
| n31 | out | 1 for N = 31 |
| band[3:0] | out | oscillator band code |
| bw[6:1] | out | pump legs and Rz array branches |

## SPI frames

The port is SPI mode 0 (sclk idles low, mosi is sampled on the rising edge,
miso changes on the falling edge). A frame is 16 bits, sent MSB first while
cs_n is low.

| Bits | Field | Meaning |
|---|---|---|
| 15 | write | 1 writes the register, 0 only reads it |
| 14:8 | address | register address |
| 7:0 | data | value to write, ignored in a read |

Every frame returns the addressed register on miso during its data bits
(bits 7:0), so a write returns the value that it replaces. miso reads 0 in
the first eight bits and is driven low while cs_n is high. It is never
tristated.

A frame takes effect when cs_n rises. A frame of any length other than 16,
a frame to an address that is not in the table, and a write to a read-only
register change nothing and add one to `bad_frames`. The fb domain picks up
each frame through a toggle and a two-flop synchroniser, so successive rising
edges of cs_n must be at least 100 ns apart. A write takes effect on the third
rising edge of fb after cs_n rises (the fourth if the synchroniser resolves
late), and a channel write moves n31 and band just after the edge after that.
The testbench runs sclk at 10 MHz.

## Register map

All times are in fb cycles (10 ns at 3.00 or 3.10 GHz). Bits not listed read
as 0 and are ignored on writes. Access is RW (read and write), R (read only)
or W (write only, reads 0). The reset values are the parameters named in
the last column.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | channel | 0 | RW | RESET_CHANNEL = 0 | 0 selects 3.00 GHz (N = 30), 1 selects 3.10 GHz (N = 31). Every write starts a hop to the written channel. |
| 0x01 | control | 0 | RW | RESET_ONE_STEP = 0 | one_step: 1 goes from the wide state straight to nominal after t0 |
| 0x01 | control | 1 | RW | 0 | band_override: band follows band_manual |
| 0x01 | control | 2 | RW | 0 | bw_override: bw follows bw_manual |
| 0x02 | command | 0 | W | 0 | calibrate: search both channels again |
| 0x02 | command | 1 | W | 0 | clear_loss: clear loss_of_lock |
| 0x02 | command | 2 | W | 0 | clear_bad_frames: clear bad_frames |
| 0x03 | status | 0 | R | 0 | locked: the last lock window was within tolerance |
| 0x03 | status | 1 | R | 0 | loss_of_lock: a window failed or a cycle slip came while locked (sticky) |
| 0x03 | status | 2 | R | 0 | ref_lost: the reference is missing now |
| 0x03 | status | 3 | R | RESET_CAL_DONE = 0 | cal_done, as in register 0x05 |
| 0x03 | status | 4 | R | 0 | cal_fail: the last search found no band within one band step of a channel |
| 0x03 | status | 5 | R | 0 | calibrating: a band search is running |
| 0x04 | bad_frames | 7:0 | R | 0 | frames of the wrong length or to an unusable address, saturating at 255 |
| 0x05 | calibration | 0 | RW | RESET_CAL_DONE = 0 | cal_done: set by a successful search, cleared by a failed one |
| 0x06 | band_3000 | 3:0 | RW | RESET_BAND_3000 = 0 | stored band code for 3.00 GHz, written by the search |
| 0x07 | band_3100 | 3:0 | RW | RESET_BAND_3100 = 0 | stored band code for 3.10 GHz, written by the search |
| 0x08 | band_manual | 3:0 | RW | 0 | band code used while band_override is set |
| 0x09 | bw_manual | 5:0 | RW | 0 | bw[6:1] used while bw_override is set |
| 0x0a | lock_window | 7:0 | RW | RESET_LOCK_WINDOW = 128 | lock window in reference toggle periods of 4 reference cycles (0 means 256) |
| 0x0b | lock_tolerance | 7:0 | RW | RESET_LOCK_TOLERANCE = 2 | largest fb count error in a locked window |
| 0x0c | loss_window | 7:0 | RW | RESET_LOSS_WINDOW = 16 | fb cycles without a reference toggle edge, with refmiss high, that set ref_lost (values under 4 act as 4) |
| 0x10 | t0_low | 7:0 | RW | RESET_T0 = 56 | t0 bits 7:0, time in the wide state before the schedule starts |
| 0x11 | t0_high | 3:0 | RW | 0 | t0 bits 11:8 |
| 0x12 | t1_low | 7:0 | RW | RESET_T1 = 15 | t1 bits 7:0 |
| 0x13 | t1_high | 3:0 | RW | 0 | t1 bits 11:8 |
| 0x14 | t2_low | 7:0 | RW | RESET_T2 = 65 | t2 bits 7:0 |
| 0x15 | t2_high | 3:0 | RW | 0 | t2 bits 11:8 |
| 0x16 | t3_low | 7:0 | RW | RESET_T3 = 1 | t3 bits 7:0 |
| 0x17 | t3_high | 3:0 | RW | 0 | t3 bits 11:8 |
| 0x18 | t4_low | 7:0 | RW | RESET_T4 = 15 | t4 bits 7:0 |
| 0x19 | t4_high | 3:0 | RW | 0 | t4 bits 11:8 |
| 0x1a | t5_low | 7:0 | RW | RESET_T5 = 18 | t5 bits 7:0 |
| 0x1b | t5_high | 3:0 | RW | 0 | t5 bits 11:8 |
| 0x1c | t6_low | 7:0 | RW | RESET_T6 = 19 | t6 bits 7:0 |
| 0x1d | t6_high | 3:0 | RW | 0 | t6 bits 11:8 |

The reset value of a time parameter fills both bytes of its pair (up to
4095). The reset values of t0 to t6 are the nominal schedule of the loop
model, which reads them from the RTL when it is built
(`doc/notes/hop-step-times.md` says how they were chosen).

## Outputs and their edges

| Output | Changes | Meaning |
|---|---|---|
| n31 | just after a rising edge of fb | 1 for N = 31 |
| band[3:0] | just after a rising edge of fb, together with n31 | oscillator band code |
| bw[6:1] | on a falling edge of fb | bw[j] is 1 in states s >= j, so all ones is the wide state |
| en_cp | on a falling edge of fb | pump enabled |
| hold | on a falling edge of fb | 1 closes the hold switch and ties vtune to vmid |

In reset (rst_n low) the outputs are: n31 = RESET_CHANNEL, band = the stored
code of that channel, en_cp = 0, hold = 1, bw = all ones. rst_n is released
through two flops on fb, so the logic leaves reset on the second rising edge
of fb after rst_n rises.

## Start-up and band search

After power-up or a release of pd, rst_n must be held low for at least
120 us. The oscillator's tail takes its gate through a 16 kHz filter and
reaches 99 % of its current 41, 75 and 119 us after a pd release (ff, bcs,
1.26 V, 100 C; tt, 1.2 V, 27 C; ss, wcs, 1.14 V, -40 C; ad hoc transients
of the oscillator and bias block, schematic, `doc/notes/vco-tail-filter.md`).
The pairs' capacitance follows the tail current, so a search that starts
earlier measures every band at the wrong frequency. Only the pd release was
run. The filter's capacitor goes to vdd, so at power-up it carries the tail's
gate up with the supply, and we expect the same wait.

On the third rising edge of fb after rst_n rises the logic looks at cal_done.
With cal_done clear it searches a band for each channel, first 3.00 GHz and
then 3.10 GHz. The pump stays off and the hold switch stays closed, so the
oscillator runs at vmid.

Each trial sets n31 and a band code, waits 16 fb cycles, and then counts fb
cycles over 1024 periods of the reference toggle (4096 reference cycles). A
band on target gives 4096, and one count is 0.73 MHz of oscillator frequency
at N = 30. A binary search of four trials (bands 8, then 4 or 12, and so on)
is followed by trials of both neighbours of its nearest band, and the nearest
of the three is stored. A channel fails when that band's count is further from
4096 than the count step to its neighbour. For example, if band 0 counts 4200
and band 1 counts 4240 on the 3.00 GHz channel, the step is 40 and band 0 is
104 counts off, so the search stores band 0 and sets cal_fail.

A trial is repeated when the reference toggle paused for four fb cycles or
more during its count. refmiss does not repeat a trial, because with the pump
off a fast band raises refmiss on every extra fb edge. The whole search takes
twelve trials, about 0.5 ms.

After a successful search the logic sets cal_done and hops to the selected
channel. After a failed search it clears cal_done, sets cal_fail, and keeps
the pump off and the hold switch closed until a calibrate command or a
channel write.

The bandtemp bench shows that band codes stored at -40 C and 1.26 V keep
both channels inside the tune window at 100 C and 1.14 V, and the reverse.
No other move is covered, and other moves of temperature or supply can take
a channel out of the window. At the slow corner, for example, the 3.00 GHz
code found at -40 C and 1.26 V reaches its channel at 100 C and 1.26 V only
at 1.15 V of tune, beyond the window's 0.96 V (run bt_t126, schematic,
`doc/notes/bandtemp-fast-corner.md`). Send a calibrate command whenever the
temperature or the supply has moved since the last search.

## Hops and the bandwidth steps

A hop presents the channel's n31 and stored band together just after a
rising edge of fb, and on the next falling edge sets bw to all ones, enables
the pump and opens the hold switch. A hop never searches. A channel write
during a search stops the search and hops with the stored codes.

The schedule then counts fb cycles from that falling edge. In the stepped
schedule the state falls from 6 to 5 after t0 + t1, to 4 after
t0 + t1 + t2, and so on to 0 after t0 + ... + t6. In the one-step schedule it
falls from 6 to 0 after t0. Each change lands on a falling edge of fb. A time
of 0 acts as 1. The times should be written while no hop is running, because
each time is written one byte at a time.

With the reset values a hop reaches the nominal state 189 fb cycles
(1.89 us) after the hop's falling edge.

## Lock and reference loss

The lock detector runs while the pump is enabled. It counts fb cycles over
lock_window toggle periods and expects 4 per period. The loop is locked when
the count is within lock_tolerance. A failed window while locked, or a
cycle slip while locked, sets loss_of_lock, which stays set until clear_loss.
A cycle slip is a refmiss pulse after which the reference toggle keeps running
for eight fb cycles. A hop clears locked and starts a new window. A write of
lock_window also starts a new window but leaves locked as it was.

ref_lost is set when refmiss is high and the reference toggle has not changed
for loss_window fb cycles. The logic then disables the pump and leaves the
hold switch open, so the filter keeps its charge. The reference counts as
back after eight toggle edges without a pause. The loop then hops to the
selected channel in the wide state, or runs a search first if cal_done is
clear. A channel write while the reference is lost is kept and used on
return.

## Presetting a bench

Every reset value is a parameter of dipra_ctrl, so a bench can start the
logic from the contents that a search and the bring-up code would leave. With
RESET_CAL_DONE = 1 the release of rst_n skips the search and opens the hold
switch in the wide state with the stored band of RESET_CHANNEL on the falling
edge after the third rising edge of fb, then steps down. The parameters are
set at elaboration:

| Tool | Example |
|---|---|
| Verilator | `verilator -GRESET_CAL_DONE=1 -GRESET_BAND_3000=6 -GRESET_BAND_3100=10 ...` |
| Icarus, dipra_ctrl as the root | `iverilog -g2012 -Pdipra_ctrl.RESET_CAL_DONE=1 ...` |
| Icarus or Verilator, inside a testbench | `dipra_ctrl #(.RESET_CAL_DONE(1), .RESET_BAND_3000(6)) dut (...)` or `defparam` |

The same contents written over SPI after a reset with the product defaults
give the same hop. Write the band codes, cal_done, the times and the control
register, then write the channel register. The channel write stops the search
that the reset started.
