# Ten transistor cycles at slow showed no proportional correction

**What failed.** In the loop bench's run at slow (commit 8e78c95) the ten transistor cycles stopped with no proportional correction in the judged cycles. Every decision was early, as it should be after the 20 ps step at slow, so the only proportional step was the first one, from the start code 191 to the early level 195.

**Cause.** The ck_sd stage moved the banks 0.39 ns before the ref edge that starts the period after the decision (0.28 ns at tt), because ck_sd rises 379 ps before fb there. The mean code over each period's window, from 3 ns after its ref edge to the next, then read 191.23 and 195.00, and neither step reached β = 4 LSB, which the check took as the least proportional step. At tt every proportional step is a flip of 2β, so a share of 0.3 ns still left it above β.

**Fix.** A step of the mean code larger than β/2 counts as proportional. The integral path moves the code by α = 1/16 LSB a cycle and the dither's share of a window by under 0.5 LSB, so no other step reaches it. The slope check still compares each such step's period change with the measured mean codes of the same windows.
