# The ck_sd stage's synchroniser sat on ref's falling edge

**What failed.** With both flip-flops of the toggle's synchroniser on ck_sd's rising edge, nine of the logic bench's fifteen cold starts ended the trim 21 to 66 ps from the lock point against the bench's 20 ps (logic bench, model plant with ck_sd). The acquisition's mean level, from which the trim holds its code, lay about 2 LSB above the lock level, while the time-weighted code on the banks lay on it.

**Cause.** In lock ck_sd rises at DCO cycle 0, 8, 16 and 24 after fb, so one rising edge falls within a few hundred picoseconds of ref's falling edge, where latest toggles. The synchroniser's latency then alternated between two and three ck_sd cycles with the DCO's phase, which in acquisition follows the code, so entries of one sign were held for 7.5 ns and of the other for 12.5 ns. The banks' time average and the sequencer's average of the entries parted by the difference.

**Fix.** The first flip-flop takes ck_sd's falling edge, half a ck_sd period from the toggle in lock, and the second the rising edge. Every entry is then held four ck_sd cycles in lock, and the cold starts end within 7.0 ps of the lock point, except at slow at 97.5 and 102.5 MHz, which are listed misses of the logic bench (rtl bench of the CI run of 97211d8).
