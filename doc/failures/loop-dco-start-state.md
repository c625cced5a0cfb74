# Ten transistor cycles at tt started 14 LSB slow

**What failed.** With ck_sd in the loop, a tt run of the loop bench's code of commit 8e78c95, which reused the short DCO runs and the held run of an earlier run, stopped in the ten transistor cycles with no proportional correction in them. The settling run had locked and ended with its integrator at 167.84, so the cycles started at code 167, one below the held run's code 168. The tank then ran at 3.19533 GHz, where the held run's curve gives 3.2006 GHz for code 167. fb fell about 10 ps further behind ref in every cycle, every decision was late, and the banks sat at the late level (163 and 164) for the whole run.

**Cause.** The DCO with its bias and loads settles into one of two states at the same code, and the start of a run decides which. The two states differ by about 0.1 Vpp of swing and 0.4 mA of supply current, and by 4.9 to 6.5 MHz (13 to 18 LSB at tt) in frequency. The start code alone does not set the state: the loop bench's own run of the same commit preset the cycles to 167.9655 instead of 167.8405, also started at code 167, and ran 0.02 LSB from the held run's curve. The node that holds the state was not found. It is not the ck_sd divider, because the DCO deck of commit e40ecc5 shows it too.

| run (tt, schematic blocks with the extracted front end) | code at the start | code read | frequency (GHz) | swing (Vpp) | supply (mA) |
|---|---|---|---|---|---|
| held run, loop deck | 168 | 168 | 3.200217 | 1.405 | 8.41 |
| held deck, start code changed | 167 | 167 | 3.19533 | 1.502 | 8.80 |
| ten transistor cycles, loop deck, preset 167.8405 | 167 | 167 | 3.19533 | 1.502 | 8.80 |
| ten transistor cycles, loop deck, preset 167.9655 | 167 | 167 | 3.20058 | 1.406 | 8.42 |
| short DCO runs (64, 128, 192), DCO deck | 64 | 128 | 3.21467 | 1.428 | 5.78 |
| DCO deck, codes 167, 168, 167 | 167 | 168 | 3.19477 | 1.501 | 6.00 |
| DCO deck, codes 168, 167, 168 | 168 | 168 | 3.19477 | 1.501 | 6.00 |
| DCO deck at e40ecc5, codes 167, 168, 64 | 167 | 64 | 3.2315 | 1.559 | 5.98 |

The short DCO runs read 3.23804 GHz at code 64 in the first state, and the run that started at 167 reads 3.2315 GHz there, so the second state holds through a step of 104 codes. Supply currents are the mean over each reading's window (DCO deck) or from 20 to 30 ns (loop deck). Each row is one run on this machine, loop bench code of commit 8e78c95.

**Fix.** Not in the loop bench, which only sets codes and reads the tank. The DCO must start into one state, or the bench cannot start the ten cycles in lock from a held run. The loop bench now logs the first judged cycle's offset from the held run's curve, so a start in the other state is named in its log. Until the DCO is mended, whether a corner passes can follow the settled integrator's fraction.
