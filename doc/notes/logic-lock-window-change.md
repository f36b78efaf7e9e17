# Lock window rewritten while locked

## Failure

A lock window ends when its count of toggle periods equals lock_window. When
lock_window was lowered below the count already reached, the window ran on
until the 8-bit count wrapped and was then judged against the new, shorter
length. With the loop locked that set loss_of_lock although the loop had not
moved. The case was found by reading the detector, and the testbench case
"lock: window changes while locked keep lock" (`tests/rtl/run.sh`, cold run)
failed on the old detector.

## Fix

The detector now starts a new window whenever lock_window changes and leaves
locked as it was. The same case passes.
