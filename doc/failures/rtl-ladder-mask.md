# The ladder's prefix mask was built from the wrong end

## What failed

In the lean logic every cold start of the logic bench reached tracking after a single ladder step and never locked, with the phase error growing to several nanoseconds.

## Cause

The ladder compares β/2 with the final gear through a mask of the bits at and above β's single one. The first version ORed each bit with the bits above it instead of below, which marked the bits at and below β's one, so the final gear always looked larger than β/2 and the ladder ended at once.

## Fix

Each mask bit is the OR of β's bits at and below it. The cold starts lock as before, within 0.05 µs of the earlier logic's times (logic bench, model).
