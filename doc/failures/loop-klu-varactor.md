# Loop deck stopped at the start of the held run

**What failed.** After the receiver was resized and the detector's trim capacitors grew, the loop bench's held run stopped 1.4 to 3.9 ns into the run at tt, slow and fast, with "out of range for cosh" in a kit varactor's model and then "timestep too small" at the fine bank's gate node. The first 8 ns of the same deck at tt, with the old receiver or with either change alone, ran through.

**Cause.** The deck ran on KLU. A Newton step sent a varactor's gate voltage far out of range, and the model's cosh overflowed. The failure follows the exact matrix and step sequence rather than the circuit's behaviour: the sparse solver, a tighter reltol, half the time step and gear integration each ran the same 8 ns through on KLU's failing deck.

**Fix.** The loop bench's decks (short DCO runs, held run, settling run, ten transistor cycles) use the sparse solver, which took 27.5 s of CPU for 8 ns of the held run against KLU's 21.2 s. The dco bench keeps KLU, because its deck holds no front end and still runs through.
