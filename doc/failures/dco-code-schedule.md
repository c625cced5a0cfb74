# dco bench measured each code one slot late

**What failed.** The first sweep returned band 7 at fine code 128 below band 15 at full code.

**Cause.** The code sources switched each setting one slot early, so every window measured the next setting and the last setting twice.

**Fix.** The change times now start at the slot of the setting, and tests/test_dco.py reads the written deck back and checks that every code pin holds its setting's level in the middle of each measurement window.
