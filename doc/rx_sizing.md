# Receiver sizing

The receiver's sizes are tied together by four scale factors. Each factor multiplies the finger count (m) of a group of devices, so the drawn layout follows by changing a finger count, and the sizes before this sizing are 1.0. `make rx-sizing` runs a coarse grid of the factors at five corners with the rx bench, interpolates jitter and power between the grid points, and picks the point with the lowest worst-corner power that holds the 250 fs design target at every corner. The pick is rounded to whole fingers and simulated fresh. A check then compares the interpolation with fresh runs off the grid.

Every figure here is from the schematic (rx bench deck in ngspice). Jitter is an estimate from device noise, the .noise output at ref with the detector's first clock inverter held at half supply, over ref's rising slope at that voltage. Power is the front end's (receiver and detector, about 0.05 mW of it in the detector).

## Factors

| factor | devices | m at 1.0 | grid levels |
|---|---|---|---|
| tail | xtail, xload_p, xload_n | 62, 21 | 0.85, 1.0, 1.15 |
| copy | xcopy_p, xcopy_n, xmirror_in, xmirror_out | 16 | 1.0, 1.4, 1.8 |
| buffer | xbuf_n, xbuf_p | 5 | 1.4, 2.0, 2.6 |
| out_band | xout_band | 1 | 1.0, 2.5, 4.0 |

- The load scales with the tail, which holds its overdrive and the first stage's output level near 1 V.
- The mirror scales with the copy, and the degeneration resistors widen with it (w = 2 µm times the copy factor), so that their drop holds.
- The buffer keeps its PMOS at 6.5 times the NMOS width, which sets its threshold near the mirror's diode level.
- The input pair stays at 120 fingers. In single runs at fast and hot, 0.7 and 1.5 times its fingers moved the jitter by +4 % and -2 %.

## Corners

| corner | process | supply (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 25 | typical |
| slow | ss | 1.71 | 125 | high |
| fast | ff | 1.89 | -40 | low |
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |

Each grid run includes the header that `signoff sim` wrote for the rx bench at that corner, so no run pays the kit's .lib call. The deck is the rx bench itself with the scaled receiver. The grid ran on the bench as it then stood, with a 30 ns transient, power read over 10 to 30 ns and 40 halvings in the threshold search. The bench now ends at 22 ns and reads power over 10 to 20 ns, which gives the same jitter and 0.2 % more power at tt (README, Short deck benches). After the grid, the same deck at the counts of circuits/rx.spice must repeat signoff's own jitter and power at every corner within 0.1 %.

## Interpolation and pick

- Interpolation (SciPy RegularGridInterpolator) is linear in the logarithms of the factors and of jitter and power, so a power law is fitted exactly. A grid run that failed would make every cell around it count as failing.
- The pick searches 11 steps a factor inside the grid for the lowest worst-corner power whose interpolated jitter meets 250 fs at all five corners.
- The point is rounded to whole fingers, each device on its own, and simulated fresh at the five corners. If a fresh run misses, the next try asks the interpolation for 0.96, then 0.92 and 0.88 of the target.
- The check draws 8 points inside the grid (seed 20261220, uniform in each factor, never on a grid level) and simulates them at the five corners. The chosen point's fresh runs are its ninth point.

## Grid

The grid holds 81 points at five corners, 405 runs, which took 229.8 CPU-minutes and 46.9 minutes on five cores. A fast corner deck takes about 62 s, the others 26 to 31 s. No run failed. The table gives the grid at out_band 1.0, where the pick landed. Power is worst at fast_hot for every point.

| tail | copy | buffer | tt (fs) | slow (fs) | fast (fs) | slow_cold (fs) | fast_hot (fs) | worst power (mW) |
|---|---|---|---|---|---|---|---|---|
| 0.85 | 1 | 1.4 | 189 | 249 | 170 | 204 | 315 | 6.13 (fast_hot) |
| 0.85 | 1 | 2 | 183 | 248 | 158 | 206 | 289 | 6.50 (fast_hot) |
| 0.85 | 1 | 2.6 | 183 | 254 | 153 | 212 | 278 | 6.88 (fast_hot) |
| 0.85 | 1.4 | 1.4 | 189 | 259 | 155 | 203 | 276 | 6.46 (fast_hot) |
| 0.85 | 1.4 | 2 | 187 | 262 | 150 | 212 | 265 | 6.70 (fast_hot) |
| 0.85 | 1.4 | 2.6 | 190 | 269 | 150 | 222 | 262 | 6.96 (fast_hot) |
| 0.85 | 1.8 | 1.4 | 198 | 277 | 155 | 212 | 267 | 6.91 (fast_hot) |
| 0.85 | 1.8 | 2 | 197 | 280 | 153 | 224 | 261 | 7.11 (fast_hot) |
| 0.85 | 1.8 | 2.6 | 201 | 288 | 153 | 235 | 262 | 7.33 (fast_hot) |
| 1 | 1 | 1.4 | 180 | 239 | 158 | 188 | 298 | 6.56 (fast_hot) |
| 1 | 1 | 2 | 175 | 240 | 148 | 194 | 275 | 6.90 (fast_hot) |
| 1 | 1 | 2.6 | 176 | 247 | 144 | 202 | 266 | 7.27 (fast_hot) |
| 1 | 1.4 | 1.4 | 180 | 250 | 146 | 191 | 261 | 6.88 (fast_hot) |
| 1 | 1.4 | 2 | 180 | 253 | 142 | 201 | 252 | 7.11 (fast_hot) |
| 1 | 1.4 | 2.6 | 183 | 262 | 142 | 212 | 251 | 7.36 (fast_hot) |
| 1 | 1.8 | 1.4 | 189 | 266 | 146 | 200 | 253 | 7.33 (fast_hot) |
| 1 | 1.8 | 2 | 189 | 270 | 144 | 213 | 248 | 7.52 (fast_hot) |
| 1 | 1.8 | 2.6 | 193 | 279 | 145 | 226 | 249 | 7.72 (fast_hot) |
| 1.15 | 1 | 1.4 | 175 | 233 | 151 | 178 | 288 | 6.99 (fast_hot) |
| 1.15 | 1 | 2 | 170 | 235 | 142 | 185 | 266 | 7.33 (fast_hot) |
| 1.15 | 1 | 2.6 | 172 | 243 | 138 | 195 | 258 | 7.68 (fast_hot) |
| 1.15 | 1.4 | 1.4 | 175 | 243 | 139 | 182 | 252 | 7.32 (fast_hot) |
| 1.15 | 1.4 | 2 | 175 | 248 | 136 | 194 | 244 | 7.54 (fast_hot) |
| 1.15 | 1.4 | 2.6 | 178 | 257 | 136 | 206 | 243 | 7.78 (fast_hot) |
| 1.15 | 1.8 | 1.4 | 183 | 259 | 139 | 192 | 243 | 7.76 (fast_hot) |
| 1.15 | 1.8 | 2 | 184 | 264 | 138 | 206 | 240 | 7.94 (fast_hot) |
| 1.15 | 1.8 | 2.6 | 188 | 274 | 140 | 219 | 241 | 8.13 (fast_hot) |

More capacitor at ref filters noise at fast_hot but slows the edge where the buffer is weakest, so it costs jitter at slow:

| corner | jitter change from out_band 1 to 4 (fs) |
|---|---|
| tt | +8 to +26 |
| slow | +17 to +46 |
| fast | -7 to +9 |
| slow_cold | +0 to +20 |
| fast_hot | -24 to +5 |

Only one grid point (tail 1.15, copy 1.4, buffer 2.0, out_band 1.0) meets 250 fs at every corner. Slow and fast_hot pull apart. The copy and the buffer steepen ref's edge at fast_hot, while at slow they add noise faster than slope, and only the tail current helps both.

## Chosen point

The pick met the target on its first try at the full target. Factors are tail 1.097, copy 1.375, buffer 1.8 and out_band 1.0.

| device | m before | m now |
|---|---|---|
| xtail | 62 | 68 |
| xload_p, xload_n | 21 | 23 |
| xcopy_p, xcopy_n, xmirror_in, xmirror_out | 16 | 22 |
| xbuf_n, xbuf_p | 5 | 9 |
| xout_band | 1 | 1 |

The degeneration resistors xdegen_in and xdegen_out are 2.75 µm wide (2 µm before), at the same length.

Fresh runs of the rounded point (rx bench, schematic):

| corner | jitter (fs) | falling edge (fs) | slope (V/ns) | noise (µV rms) | threshold (mV) | power (mW) | interpolated jitter (fs) | interpolated power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 175.3 | 143.9 | 12.6 | 2215 | 859 | 5.62 | 176.3 | 5.62 |
| slow | 246.3 | 202.3 | 10.8 | 2655 | 869 | 5.05 | 247.6 | 5.06 |
| fast | 138.7 | 113.3 | 12.4 | 1720 | 875 | 6.72 | 139.5 | 6.73 |
| slow_cold | 191.9 | 152.1 | 9.1 | 1754 | 764 | 3.83 | 192.6 | 3.83 |
| fast_hot | 249.2 | 182.1 | 7.6 | 1888 | 904 | 7.29 | 250.7 | 7.31 |

The sizes before this sizing gave 190, 247, 174, 186 and 329 fs and 4.87, 4.40, 5.80, 3.28 and 6.33 mW at the same five corners (rx bench, schematic).

Note that the margins are thin, 3.7 fs at slow and 0.8 fs at fast_hot. Extraction adds capacitance at n3 and ref, which slows the edge, so the extracted block can go over 250 fs at slow and fast_hot unless the wiring at those nodes is kept short. The specification's limit of 400 fs at slow leaves room.

## Interpolation error

Fresh runs at 8 drawn points and the chosen point, against the grid's interpolation at the same factors. The drawn points are simulated at their exact factors, so their finger counts are not whole. A positive error means the interpolation lies above the run.

| tail | copy | buffer | out_band | worst jitter error (%) | at | worst power error (%) | at |
|---|---|---|---|---|---|---|---|
| 0.864 | 1.230 | 2.588 | 1.367 | +1.0 | fast | +1.0 | fast_hot |
| 1.016 | 1.570 | 2.451 | 3.175 | +0.7 | tt | +0.4 | fast_hot |
| 0.995 | 1.155 | 2.037 | 2.781 | +1.1 | fast_hot | +0.9 | fast_hot |
| 0.983 | 1.621 | 2.140 | 3.716 | +0.6 | fast_hot | +0.5 | fast_hot |
| 0.893 | 1.439 | 2.471 | 1.810 | +0.8 | slow | +0.2 | slow |
| 0.926 | 1.444 | 1.569 | 3.343 | +0.8 | tt | +0.4 | fast_hot |
| 0.898 | 1.001 | 1.720 | 2.881 | +0.7 | slow | +0.3 | fast_hot |
| 0.899 | 1.200 | 1.476 | 2.717 | +1.7 | fast | +0.9 | fast_hot |
| 1.097 | 1.375 | 1.800 | 1.000 | +0.6 | fast | +0.3 | fast_hot |
worst interpolation error: jitter 1.7 %, power 1.0 %

![Worst jitter against worst power over the five corners](plots/rx_sizing.png)

The plot shows every grid point and check point at its worst corner, with the chosen point's fresh runs (make rx-sizing, benches/rx_sizing_plot.py).

## Power budget

The receiver's 5 mW budget is not met. The chosen front end draws 6.72 mW at fast and 7.29 mW at fast_hot, where the sizes before drew 5.80 and 6.33 mW. The cheapest grid point (tail 0.85, copy 1.0, buffer 1.4, out_band 1.0) draws 6.13 mW at fast_hot and gives 315 fs there. A first grid with tail at 0.7 and buffer and copy from 1.0 to 2.0 was stopped after 16 points at tail 0.7. It drew 5.47 to 6.42 mW at fast_hot, with 262 to 327 fs at slow and 283 to 382 fs at fast_hot. A start with tail at 0.55 was stopped after three points, when its fast corner decks were seen to take over a minute each. No sizing of these four factors meets both the jitter target and the power budget at fast_hot, where the edge at ref is slow (see the failure note on fast and hot jitter).

## Results and reruns

The tables above were copied by hand from the output of `make rx-sizing` (benches/rx_sizing.py grid, pick and table, then benches/rx_sizing_check.py). Its files stay in build/rx_sizing: grid.csv, chosen.json and check.csv. `python3 benches/rx_sizing.py grid --resume` keeps every grid run whose deck and log are unchanged.
