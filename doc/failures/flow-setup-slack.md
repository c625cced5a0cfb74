# Setup slack of the routed logic at the slow view

**What failed.** The stock flow routes rioma_ctrl without violations and meets hold at both views, but setup misses at the slow view (sky130_fd_sc_hd__ss_100C_1v60) with the 5 % derate: -2.018 ns in the flow run of commit d453dec's settings, and -2.49 ns in the CI run of commit bbaa737, which holds the sequencer's walk-back change. The fast view has +3.0 ns.

**Cause.** True single-cycle paths of ref, which no constraint can relieve. The worst ends at the sequencer's walk_shift, the product of the trim count and the band step formed every cycle through a tree of full adders. Others end at the edge counter's count (Gray decode, two differences and a saturating sum in one cycle), at the sequencer's forced_code and at the lock detector. The slow view lies 110 mV under the specification's 1.71 V, because the kit ships no slow view nearer to it, so part of the miss is the view's.

**What was tried.** In the flow alone, each on a full run of the flow:

- other adder and multiplier mappings in synthesis, and an ABC clock target, which left the same paths failing;
- 60 % core utilization, at which global routing stopped on congestion before any timing was reported;
- setup repair on the worst tenth of the failing endpoints (TNS_END_PERCENT = 10), which stays for its run time.

The slack figures of the first two runs were not kept.

**Fix, not made yet.** The logic must shorten the paths: register the product of walk_shift, which is used only at a walk, and split the edge counter's difference and sum over two cycles. The row stays on the pending list until then. It has not been shown out of reach.
