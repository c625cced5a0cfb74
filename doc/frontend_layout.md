# Front end layout

The front end (subcircuit `frontend`) is the only drawn block of Rioma. It holds the reference receiver (cell `rx`, instance `xrx`) and the bang-bang phase detector (cell `bbpd`, instance `xpd`). layout/frontend.tcl draws both in Magic from the kit's device generators and places every wire and via itself. `make layout`, which `make build` runs, writes build/layout/frontend.mag, its subcells and build/layout/frontend.gds, which signoff/rioma_frontend.toml names as the layout.

![Front end layout](plots/frontend_layout.png)

The plot is drawn from the GDS by layout/plot_layout.py with KLayout's renderer and the kit's layer colours.

## Ports

| Port | Cell | Net | Use |
|---|---|---|---|
| inp, inn | rx | inp, inn | board reference, 100 Ω differential termination |
| ib | rx | ib | bias current input of the receiver |
| ref | rx, bbpd | out, clk | squared reference, to the logic and the detector's clock |
| fb, fbb | bbpd | d, db | divider outputs |
| early | bbpd | early | detector decision |
| vdd, vss | both | vdd, vss | supplies |

Every port is a label on an m4 run below the two cells, in the top cell. The runs are, from the top: ref, vdd, vss, inp, inn, ib, fb, fbb and early.

## Floorplan

Each cell is a stack of rows between two vertical wiring channels. A row holds at most two elements, one on each side of the cell's centre line, and the right-hand one is the mirror image of the left-hand one. Every terminal leaves its element on an m2 strap that runs outward to an m3 trunk of its net in the channel on its own side. A net used on both sides has an m2 link below the rows. Rows are grouped in three bands: NMOS rows, PMOS rows and passives.

The receiver, from the bottom up:

- tail current source (four units of 15 or 16 fingers, two to a row) and the bias reference transistor
- input pair, two rows of one unit of each side (60 fingers each)
- mirror pair and the output buffer's NMOS
- PMOS loads, copy transistors and the output buffer's PMOS
- termination, bias divider, common-mode feedback, degeneration and feedback resistors
- band-limit and output capacitors, then the 30 × 30 µm common-mode decoupling capacitor

The detector puts its p and n data paths and the two halves of the sense amplifier on the left and right of its centre line, NMOS rows below the PMOS rows, and its two trim capacitors on top.

The output buffer, its feedback resistor and its capacitor are on the receiver's right side, next to the detector, so ref stays short. The detector is placed 6 µm to the right of the receiver.

## Symmetry and spacing

- The input pair is a common-centroid quad. Each of xin_p and xin_n is split into two units, and the two rows hold the units in opposite order (p then n, then n then p).
- The detector's sense amplifier, latch, set and reset inverters and NOR latch are mirrored pairs on one row each (xinp and xinn, xcrn1 and xcrn2, and so on). The tail device sits on the left of its own row.
- The right channel holds the mirror image of the left channel's order, with twin nets (n1 and n2, inp and inn, d and db, outm and outp and the like) trading places. The receiver's first-stage outputs are separated by the supply trunks rather than run side by side.
- In the detector's left channel the data input (d) is the innermost trunk and the clock input (clk) lies about 11 µm further out, with the supply trunks between them. fb and fbb enter on the detector's own channels and never reach the receiver. Their m3 drops to the port runs cross the ref run once each, at right angles.
- Tap rings of neighbouring rows are 0.7 µm apart and joined by an m1 strap along their outer sides. One n-well is painted over the whole PMOS band.
- MIM capacitors stand 3.5 µm inside the channel, and their top plates leave on an m4 tab to an m3 pad 1.5 µm outside the bottom plate (the kit's 1.2 and 1.34 µm spacing rules).

## Wire widths

Supply, bias and tail wires are sized for at most 1 mA per µm of metal width. The receiver draws 2.7 mA at tt (4.82 mW in the rx bench's schematic power copy) and 3.0 mA at fast.

| Wire | Width | Current |
|---|---|---|
| vdd and vss trunks (m3) and runs (m4) | 3 µm | receiver and detector |
| tail trunk (m3) | 1.5 µm | 1.24 mA |
| tail unit source and drain straps (m2) | 1.0 µm | 0.31 mA |
| PMOS load straps | 0.7 µm | 0.62 mA |
| output buffer straps | 0.8 µm | standing current of the buffer |
| copy and mirror straps | 0.5 µm | 0.45 mA |
| input pair straps | 0.4 µm | 0.31 mA a unit |
| other straps | 0.36 µm | signal |
| signal trunks (m3) and runs (m4) | 0.5 and 0.6 µm | signal |

## Results

The figures below come from `signoff run signoff/rioma_frontend.toml -j 2` on the layout of commit 5b7350e. The rx bench simulates the extracted front end (capacitance only) at each corner, and the jitter is an estimate from .noise and the crossing slope. The schematic figures, with their wire estimates, are those of the rx bench in Rioma, Results, Blocks (schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| rx_jitter, extracted (fs, limit 400) | 202.8 | 263.4 | 179.5 |
| rx_jitter, schematic (fs) | 191.6 | 247.0 | 181.4 |
| ref slope, extracted (V/ns) | 8.03 | 7.55 | 7.14 |

| Figure | Value |
|---|---|
| DRC errors (KLayout deck and Magic's full rules) | 0 |
| LVS | match |
| area (frontend.area_um2) | 40,100 µm² (177.3 × 226.2 µm) |
| wiring capacitance (frontend.wiring_fF) | 2,208 fF |

The wiring capacitance is the sum over every extracted capacitor. Most of it is on the supplies and inside the large devices. The receiver's first-stage outputs carry 182 fF (n1) and 202 fF (n2), of which 82 fF each is coupling to the tail node between the input pair's own source and drain columns. ref carries 88 fF, the detector's outm and outp 62 fF each, and fb and fbb 17 and 16 fF.

## Planted fault

The fault gate_link (layout/faults/gate_link.patch) leaves out the m1 strap that joins the top and bottom gate pads of the interleaved input-pair units, so every other finger's gate floats. The configuration's [[fault]] entry rebuilds the layout with it and expects LVS to fail, which it does.

## Extracted netlist

`signoff extract signoff/rioma_frontend.toml frontend` writes build/extracted/frontend.spice, a flat netlist with the schematic's port order. Internal nets take the instance path with an underscore: xrx/n1 becomes xrx_n1 and xpd/ckb becomes xpd_ckb. Devices are named X0, X1 and so on in Magic's order, so benches must probe nets rather than device names. Extraction is capacitance only.
