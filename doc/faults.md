# Planted faults

Each fault is a slip that a designer could make, kept as a patch in tests/faults and listed as a [[fault]] in the sign-off configuration. signoff applies the patch to a copy of the project and reruns the row named in the entry at every corner that row is judged at. The fault is caught when that row fails with the bench running to its end. No product file carries a switch for a fault.

| fault | slip | row that catches it | CPU of the rerun | caught figure | run |
|---|---|---|---|---|---|
| band_bits_crossed | the drivers of band bits 1 and 3 take each other's input pin in circuits/dco.spice, so band1 switches the 8-unit MIM slice and band3 the 2-unit one | lock_time (model.lock_us, at most 20 µs) | 4.3, 2.9 and 3.3 CPU-minutes at tt, slow and fast (3.0, 2.8 and 3.0 in an earlier run with fewer other jobs on the machine) | no lock at 97.5 and 102.5 MHz at tt and slow and at 100 and 102.5 MHz at fast, so lock_us = 84.02, 84.02 and 81.92 µs (the run's limit of 8192 cycles) | model bench, schematic blocks and the extracted front end, cold starts without noise |
| output_stage_widths | the output stage's pull-up takes the pull-down's width (6 µm in place of 18 µm) in circuits/obuf.spice | duty (obuf.duty_pct, 46 to 54 %) | not measured for this patch | 72.33, 91.15 and 66.31 % (commit afb1272) | obuf bench, schematic, no mismatch samples |
| single_lock_window | the lock detector raises lock at the end of the first good window in tracking instead of the second in a row (rtl/rioma_lock_detect.sv) | logic_bench (rtl.failures, at most 0) | 88 s, no corners | failures = 15 (every cold start locks after 130 cycles in tracking instead of 258); failures = 17 on the lean logic (patch rewritten for its lock detector, rtl bench on a patched copy of commit 792be13) | rtl bench, model with schematic DCO tables |
| gate_link | the strap that joins the top and bottom gate pads of the interleaved input pair is left out of the front end's Magic script | LVS of the front end | not measured here | not rerun here | front end configuration |

The three new faults cost 10.6 to 12.3 CPU-minutes in all. The CPU figures are user and system time of `signoff sim` on a patched copy of this branch (the model bench's own print for band_bits_crossed), taken on a machine that other runs shared, which moves them by up to 40 %.

## How each is caught

- band_bits_crossed makes the band order non-monotonic (band codes 2 and 8 trade places, and so on). The count-based search and the walks then settle on no band that reaches the target, and every cold start that never locks ends in cal_fail (traces of the model on the faulted runs' tables). The model bench runs a cold start without noise at each reference frequency right after its DCO table, prints lock_us at the run's limit when one never locks and skips the noise characterisation and the tracking scenarios (doc/failures/model-bench-no-lock.md).
- output_stage_widths gives a pull-up as weak as the pull-down, so the output stage trips far below mid-supply, ser_clk stays low and the entry's output high for most of the period at every corner. The fault swapped the two widths on the output stage before commit afb1272; on the present stage a swap gives no serializer clock edges at slow, where the bench stops without a figure, so the patch was rewritten.
- single_lock_window is caught by the cold-start check that lock comes after at least two whole 128-cycle windows in tracking. Before that check the bench passed the faulted logic (doc/failures/logic-bench-lock-windows.md).

On the clean design the same benches give lock_us = 13.02 µs at tt (model bench), duty_pct = 50.60, 52.38 and 48.90 % at tt, slow and fast (obuf bench, no samples, commit afb1272), and failures = 0 with listed_misses = 1 (rtl bench).
