# Drawn detector remembered its last decision

**What failed.** Once its turning point was re-centred, the drawn detector showed 0.55, 0.95 and 0.5 ps of hysteresis at tt, slow and fast in the bbpd bench (extracted front end), over the ±0.3 ps row. At slow a climbing ramp turned early high at -1.25 ps while a falling one held it high down to -2.15 ps. Thirty settling cycles in place of fifteen gave the same 0.9 ps, so this was not the receiver settling.

**Cause.** In the compact detector the latch outputs q and qb ran in the centre columns beside set and reset, the NOR latch's own inputs, and beside outm and outp. The extraction gave 1.68 fF from q to set, 1.78 fF from qb to reset, 0.83 and 0.73 fF across, and 0.14 fF from q and qb to outm and outp. When a decision flips the latch, q and qb swing while set or reset is still rising and the sense amplifier is still resolving, and that charge favours the stored state. Deleting the capacitors between the latch nets (q, qb, qtop, qbtop, early, idle) and the sense and set-reset nets from the extracted netlist took the hysteresis at slow from 0.9 to 0.05 ps, while deleting only outm-set and outp-reset did not remove it.

**Fix.** q and qb left the centre columns and are joined by links beside their own rows. q to set and qb to reset fell to 0.41 and 0.42 fF, the cross terms to 0.35 and 0.47 fF, and q and qb no longer touch outm and outp. DRC stayed clean and LVS matched.

## Results

bbpd bench (`signoff sim` at each corner), extracted front end with 3 µm supply trunks, trim capacitors 3.65 µm. With the final 4 µm trunks the CI run of f747060 gives 0.1, 0 and 0 ps.

| Corner | Hysteresis before | Hysteresis after | Offset after |
|---|---|---|---|
| tt | 0.55 ps | 0 ps | -0.95 ps |
| slow | 0.95 ps | 0 ps | -1.05 ps |
| fast | 0.5 ps | 0 ps | -1.25 ps |
