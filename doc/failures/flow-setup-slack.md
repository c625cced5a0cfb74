# Setup slack of the routed logic at the slow view

**What failed.** The stock flow routes rioma_ctrl without violations and meets hold at both views, but setup misses at the slow view (sky130_fd_sc_hd__ss_100C_1v60) with the 5 % derate: -2.018 ns in the flow run of commit d453dec's settings, and -2.49 ns in the CI run of commit bbaa737, which holds the sequencer's walk-back change. The fast view has +3.0 ns.

**Cause.** True single-cycle paths of ref, which no constraint can relieve. The worst ends at the sequencer's walk_shift, the product of the trim count and the band step formed every cycle through a tree of full adders. Others end at the edge counter's count (Gray decode, two differences and a saturating sum in one cycle), at the sequencer's forced_code and at the lock detector. The slow view lies 110 mV under the specification's 1.71 V, because the kit ships no slow view nearer to it, so part of the miss is the view's.

**What was tried.** In the flow alone, each on a full run of the flow:

- other adder and multiplier mappings in synthesis, and an ABC clock target, which left the same paths failing;
- 60 % core utilization, at which global routing stopped on congestion before any timing was reported;
- setup repair on the worst tenth of the failing endpoints (TNS_END_PERCENT = 10), which stays for its run time.

The slack figures of the first two runs were not kept.

**Fix.** The logic was rebuilt lean (commit f66a159): the band walk's shift is summed over the trim count, every forced code is formed a cycle ahead, and a single edge counter remains. In the flow, ABC's area script in place of its speed script brought the flow's own setup slack after the clock tree from -2.25 to +0.006 ns on the former logic (runs to the clock tree on one thread, the logic flow note, section Variables compared).

**Result.** The flow bench of commit c2787e0 on the lean logic (merge 39bc0b5, ABC's speed script) meets setup with +0.287 ns at the slow view and +3.305 ns at the fast view, and hold with +0.260 and +0.102 ns. The worst setup path is the half-period path from the falling-edge sample of early to the sequencer's trim_sum. With ABC's area script the slow view had +0.534 ns (flow bench of commit a359b65), and with the former flow settings +0.235 ns.

**Again on the final lean logic.** The logic that followed (commit a0cec9a: both codes formed from the integrator, the integrator on the decision of the cycle before) missed setup at the slow view by 0.0715 ns with ABC's speed script, in the CI run of commit aa7521f. The worst path runs in half a period from the falling-edge sample of early, through the sequencer's flip of early and its next-state logic, to sequencer.state[3], ten cells deep. ABC's area script, which gave +0.28 ns on the same logic in a flow run outside CI, is back in flow/config.mk (commit 2d57eac), at about 3 mW more in the power estimate. Taking the sequencer's flips from a rising-edge copy of early would remove the half-period path, but it delays the end of the trim by a cycle, which the trim's end steps would then have to take back, so it was not done in this change.
