# Receiver missed its jitter target at fast and hot

**What failed.** Once the rx bench took ref's slope and noise at the detector's own threshold, the receiver gave 329 fs at fast and hot at 1.71 V (ff, 125 °C) against the 250 fs design target. The other corners gave 190 fs at tt, 247 fs at slow, 174 fs at fast and 186 fs at slow and cold (rx bench, schematic, sizes before the sizing grid).

**Cause.** ref's rising edge at the detector threshold (904 mV) was 5.0 V/ns, about half of the 9.7 V/ns at tt, while its noise was 1.65 mV rms against 1.84 mV at tt. The edge follows the current that the differential-to-single-ended stage can put into the buffer input. With 1.4 times the copy and mirror fingers the edge rose to 6.4 V/ns, while 1.3 times the tail current raised it only to 5.4 V/ns and cost three times the power. About half of the noise power lies between 1 and 10 GHz, where only the capacitor at ref limits it.

**Fix.** The copy stage, the buffer and the capacitor at ref became scale factors of the sizing grid beside the tail current, so that the pick could trade them against one another at all five corners. The pick gave 68 tail, 23 load, 22 copy and mirror and 9 buffer fingers, with the capacitor at ref unchanged. The receiver now gives 249 fs at fast and hot and 246 fs at slow (rx bench, schematic), at 7.29 mW against 6.33 mW before, so the 5 mW budget is still missed there.
