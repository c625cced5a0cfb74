# Logic bench passed a lock detector that locks on one window

## What failed

With the lock detector changed to raise lock at the end of the first good window in tracking (the planted fault single_lock_window), the logic bench still gave failures = 0. Every cold start locked, held its phase error within 20 ps, and the case with a 5 LSB frequency error still never locked.

## Cause

No check looked at when lock rose. The 5 LSB case is caught by the move rule and the run rule of each window, so it does not depend on the second window, which guards against lock on a window that straddles a slow slip.

## Fix

Each cold start now also checks that lock comes after at least two whole 128-cycle windows in tracking. The clean logic locks after 258 tracking cycles in all fifteen cold starts, and the faulted logic after 130, so the faulted bench gives failures = 15.
