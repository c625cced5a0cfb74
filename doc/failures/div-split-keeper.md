# tspc_div16 fb duty and skew at the fast corner

**What failed.** At the fast corner fb showed 52.7 % duty instead of 50 %, and the fb/fbb skew reached 24 ps.

**Cause.** The first output split used an inverter branch against an always-on pass gate, with a full-strength cross-coupled pair between them. At ff and -40 °C the pair held its state against the split inverter, which stalled near mid-rail for 250 ps on every falling edge. The pass gate and the inverter also tracked differently over corners, so the skew changed sign between edges.

**Fix.** Both branches are now inverters, one fed from the flip-flop output and one from the split, followed by two coupled inverter pairs whose cross-coupled devices are 60 % of the drivers. Duty is 49.4 to 49.6 % and skew is within 8 ps at tt, slow and fast.
