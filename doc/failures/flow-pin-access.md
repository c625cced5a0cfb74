# Pin access twice in the stock flow

**What failed.** The first runs of rioma_ctrl through the stock flow on one thread spent far more than the flow's share of CI time in routing. At 40 % utilization, global routing took 12.7 minutes of CPU and the detailed router had spent 26 minutes before its third iteration.

**Cause.** Global routing starts with the detailed router's pin access, which took 602 s of CPU for the 9,889 instances (282 unique), most of it in the access patterns of rows of abutting cells. Detailed routing then ran the same pin access again from the start (575 s). Setup repair on every failing endpoint added to it, and the router needed 40 minutes of CPU to clear the 4,519 met1 shorts and spacing violations of its first iteration.

**What was tried.**

- Setup repair works on the worst tenth of the failing endpoints (TNS_END_PERCENT = 10). This stays.
- A core filled to 60 % in place of 40 % cut pin access to 469 s, but global routing then stopped on congestion (GRT-0232), so the core stays at 40 %.
- A sparser placement (place density 0.45, at 40 % and at 30 % core utilization, otherwise the committed settings, one thread) left global routing at 9.5 CPU-minutes, nearly all of it pin access, and the router's first iteration still ended with 3,697 and 4,000 violations. Both runs were stopped in the second iteration.
- Detailed routing with `-no_pin_access` (through DETAILED_ROUTE_ARGS) took global routing's access points and reached zero violations. The antenna repair after it then added a diode that had no access point, and the second routing pass stopped with DRT-0218 (guide not connected to the design). The flow therefore keeps the stock detailed routing with its own pin access.

**Result.** The flow still runs pin access twice and stays far over its CPU share. The run time is in doc/flow.md and stands as an open item.
