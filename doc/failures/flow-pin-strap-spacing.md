# Edge pins against the last power strap

**What failed.** The first flow run with ck_sd as a clock of its own (logic of commit 11c65ed, 5,579 cells at the typical view) left 12 violations after every iteration of detailed routing. All of them were met3 spacing between a pin on the right edge of the die (reg_rdata[7], fine_b[0] and fine_t[1], [2], [8] and [11]) and VDD.

**Cause.** The core grew with the new logic to 298.5 µm, and the power grid's last met4 strap then fell on the core's right edge (x from 299.12 to 300.72 µm, against a core edge at 299.92 µm and a die edge at 301.375 µm). Its via stacks down to the met1 rails put met3 pads within the reach of the pins that the pin placer set on met3 at the die's edge. The stock margin between core and die is too small to keep a strap on the core's edge clear of the pins, so whether it happens depends on the core's width.

**Fix.** CORE_MARGIN = 4 in flow/config.mk, which keeps every strap at least 2.5 µm from the edge pins whatever the core's width. The flow bench of commit 40bc1e4 routed the same logic with no violation in five iterations.
