# Pin access twice in the stock flow

**What failed.** The first runs of rioma_ctrl through the stock flow on one thread spent far more than the flow's share of CI time in routing. At 40 % utilization, global routing took 12.7 minutes of CPU and the detailed router had spent 26 minutes before its third iteration.

**Cause.** Global routing starts with the detailed router's pin access, which took 602 s of CPU for the 9,889 instances (282 unique), most of it in the access patterns of rows of abutting cells. Detailed routing then ran the same pin access again from the start (575 s). Setup repair on every failing endpoint added to it, and the router needed 40 minutes of CPU to clear the 4,519 met1 shorts and spacing violations of its first iteration.

**What was tried.**

- Setup repair works on the worst tenth of the failing endpoints (TNS_END_PERCENT = 10). This stays.
- A core filled to 60 % in place of 40 % cut pin access to 469 s, but global routing then stopped on congestion (GRT-0232), so the core stays at 40 %.
- A sparser placement (place density 0.45, at 40 % and at 30 % core utilization, otherwise the committed settings, one thread) left global routing at 9.5 CPU-minutes, nearly all of it pin access, and the router's first iteration still ended with 3,697 and 4,000 violations. Both runs were stopped in the second iteration.
- Detailed routing with `-no_pin_access` (through DETAILED_ROUTE_ARGS) took global routing's access points and reached zero violations. The antenna repair after it then added a diode that had no access point, and the second routing pass stopped with DRT-0218 (guide not connected to the design).
- On the logic of commit 8028e2c, runs to global routing on one thread showed that pin access depends on the unique instances (241 to 307) far more than on the instance count: it took 10 to 12.5 CPU-minutes with the platform's adder map, without it, and with SWAP_ARITH_OPERATORS.
- On the lean logic (merge 39bc0b5, 157 unique instances), pin access took 5.3 to 5.75 CPU-minutes on three threads. Detailed routing with `-no_pin_access` and no antenna repair after it reached zero violations, but left 5 nets over an antenna ratio (flow run of commit 95aeb3a).
- A second antenna repair after global routing with a ratio margin (flow/global_route_post.tcl) left 1 net at a 20 % margin, 0 to 3 nets at 50 % over four runs, and 1 net at 80 %, where it placed 234 diodes.

**Result.** Detailed routing now takes global routing's access points, and the antenna repair after it is our own (flow/detail_route_post.tcl). It runs only while a net is over an antenna ratio, and its second routing pass runs the full pin access, which costs 6.3 to 8.7 CPU-minutes when it is needed. Four of the five full runs with the 50 % margin left one to three nets for it. The flow bench of commit c2787e0 needed it for one net and took 39.9 CPU-minutes, of which detailed routing took 27.5. The same settings with ABC's area script took 34.3. Both are over the flow's 20 CPU-minute share, because the router's first three iterations each take 3.5 to 4.8 CPU-minutes on the whole block. A met1 adjustment of 0.7 in global routing lowered the router's first count from 1,883 to 1,469 and its time by 7 CPU-minutes, and a sparser placement, a smaller core or a met1 adjustment of 0.85 did not shorten detailed routing (the logic flow note, section Variables compared).
