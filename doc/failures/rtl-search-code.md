# Band search leaving the code high

## What failed

Eight of the fifteen cold starts of loop_tb (model's plant, dco bench tables, seed 11) walked once at the end of acquisition, which added 250 cycles each. The slowest locked in 16.04 µs, and a target that needed two walks would have taken about 18.6 µs against the specification's 20 µs.

## Cause

The search ran at code 128. A band bit stays set only when the count is above 128, so the band kept is the slowest one that is still fast at the search code, and the target then lies between 128 and about one band step (some 100 LSB) above it. Every target above 208 started a walk.

## Fix

The search runs at code 72 (SEARCH_CODE), and acquisition starts from code 128 as before. The targets now land around mid-scale. Two cold starts still walk (slow at 97.5 and 102.5 MHz), and the slowest lock is 16.01 µs.
