# The plant's cut-short sleeps piled up in Verilator

**What failed.** With the plant waking every four DCO cycles for ck_sd, a cold start that never locks (the crossed band bits of the planted fault) took 434 s for 8,192 reference cycles in Verilator, against 0.33 s before, and two model tests took 720 and 545 s.

**Cause.** The oscillator slept in a fork that ended at its wake time or at a replan, followed by disable fork, which Verilator does not carry out. Every wake left the replan branch waiting, and with a still code, as after cal_fail, nothing replanned for thousands of cycles, so the waiting processes grew with the run and every event walked them.

**Fix.** Each plan starts a timer of its own, which wakes the oscillator only if no later plan has replaced it, and ends by itself. The same run takes 0.33 s, and Icarus and Verilator still give the same bytes on the noisy model test.
