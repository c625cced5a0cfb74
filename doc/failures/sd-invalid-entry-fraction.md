# The ck_sd stage took the fraction of entries written before the release

**What failed.** The Icarus run of the model stopped with unknown bank bits (fine_b 100x) 33 ns into a noisy tracking run, and the control bench's first loop level after a preset start read 0 (model and control bench).

**Cause.** The entries are written on every falling edge, also while the reset is held, before the levels have been formed from the loaded integrator. The accumulator added such an entry's fraction while its valid bit was low, and an unknown fraction stays in an accumulator for good. The levels themselves had a reset to 0, so the first entry after the release carried level 0.

**Fix.** The accumulator adds the fraction of a valid entry only, and the levels have no reset, because the integrator and the gains are loaded while the reset is held. The banks show the start point until a valid entry arrives.
