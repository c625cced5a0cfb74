# Pin access twice in the stock flow

**What failed.** The first runs of rioma_ctrl through the stock flow on one thread spent far more than the flow's share of CI time in routing. At 40 % utilization, global routing took 12.7 minutes of CPU and the detailed router had spent 26 minutes before its third iteration.

**Cause.** Global routing starts with the detailed router's pin access, which took 602 s of CPU for the 9,889 instances (282 unique), most of it in the access patterns of rows of abutting cells. Detailed routing then ran the same pin access again from the start (575 s), because its arguments do not say that the access points already exist. Setup repair on every failing endpoint added to it.

**Fix.** Detailed routing gets `-no_pin_access` through DETAILED_ROUTE_ARGS, so it takes the access points that global routing left in the database. Setup repair works on the worst tenth of the failing endpoints (TNS_END_PERCENT = 10). A core filled to 60 % cut pin access to 469 s, but global routing then stopped on congestion (GRT-0232), so the core stays at 40 %. Pin access is still the largest single step of the flow, and the flow's total is in doc/flow.md.
