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

Every port is a label on m4 in the top cell. vdd, vss, inp, inn and ib are m4 runs below the two cells, in that order from the top. ref is the short m4 run across the 6 µm gap that joins the receiver's output trunk to the detector's clock trunk. fb, fbb and early are m4 pads at the lower ends of their own trunks in the detector's channels.

## Floorplan

Each cell is a stack of rows. A row holds at most two elements, one on each side of the cell's centre line, and the right-hand one is the mirror image of the left-hand one. Every terminal leaves its element on an m2 bar to an m3 trunk of its net, and every trunk ends at the rows of its own net. Twin nets (n1 and n2, outm and outp and the like) get the union of their mirrored extents, so that both halves of a pair carry equal trunks. The supplies are joined across a cell by m2 links below the rows.

The receiver keeps one wiring channel on each side. A net used on both halves is joined by an m4 link at the height of one of its own bars. From the bottom up it holds:

- tail current source (four units of 17 fingers, two to a row) and the bias reference transistor
- input pair, two rows of one unit of each side (60 fingers each)
- mirror pair and the output buffer's NMOS
- the buffer's feedback resistor and output capacitor, between the NMOS and PMOS bands, so that out and n3 stay within the buffer's rows
- the output buffer's PMOS, the copy transistors and the PMOS loads
- termination, bias divider, common-mode feedback and degeneration resistors
- band-limit capacitor, then the 30 × 30 µm common-mode decoupling capacitor

The detector's rows follow its signal, and its bands change between NMOS and PMOS wherever the next stage's gates are on the other type. From the bottom up:

| Rows | Band | Devices |
|---|---|---|
| trim capacitors | plain | xdp_trim, then xdn_trim |
| data buffers | p, n, n, p | xdp1p/xdn1p, xdp1n/xdn1n, xdp2n/xdn2n, xdp2p/xdn2p |
| clock buffer | p, n | xck1p/xck2p, xck1n/xck2n |
| sense amplifier | n, n, n | xtail, xinp/xinn, xcrn1/xcrn2 |
| precharge and latch | p, p, p | xpre3/xpre4, xpre1/xpre2, xcrp1/xcrp2 |
| set and reset inverters | p, n | xsetp/xresetp, xsetn/xresetn |
| NOR latch | n, n, p, p | xq1n/xqb1n, xq2n/xqb2n, xq2p/xqb2p, xq1p/xqb1p |
| output and dummy | p, n | xoutp/xdump, xoutn/xdumn |

Rows of one band abut, and bands are 1.5 µm apart. Nets of both halves (ck, ckb, s, outm, outp, set and reset) run in four m3 columns on the centre line, two on each side, and their bars come in from both halves. Where a bar from the left half crosses the centre line at the height of a bar from the right half, one of them climbs through a via stack over its own element and runs on m4, on alternate sides from one crossing to the next. Nets of one half share columns in the outer channels wherever their extents lie apart. The supplies and the port nets (early, fb, fbb and the clock input) take outer columns of their own, with the clock input outermost. The latch outputs q and qb are joined by m4 links beside their own rows instead: in the centre columns they ran beside set and reset and coupled the stored decision into the next one (doc/failures/bbpd-extracted-memory.md).

The detector is placed 6 µm to the right of the receiver and raised until its clock trunk faces the receiver's output trunk.

## Symmetry and spacing

- The input pair is a common-centroid quad. Each of xin_p and xin_n is split into two units, and the two rows hold the units in opposite order (p then n, then n then p).
- The receiver's right channel holds the mirror image of the left channel's order, with twin nets trading places. Its first-stage outputs are separated by the supply trunks rather than run side by side.
- The detector's centre columns hold twins in mirrored places, and its right outer channel repeats the left one's columns, a twin taking its partner's column wherever it fits, so that both halves see the same neighbours.
- fb and fbb never reach the receiver, and the clock input is separated from fb by the detector's supply trunks.
- Tap rings of neighbouring receiver rows are 0.7 µm apart, and the detector's abut. An m1 strap along the rows' outer sides joins the rings of a band to its supply, and one n-well is painted over each PMOS band.
- MIM capacitors stand 3.5 µm inside their channel, and their top plates leave on an m4 tab to an m3 pad 1.5 µm outside the bottom plate (the kit's 1.2 and 1.34 µm spacing rules). No centre column passes a MIM row.

## Wire widths

Supply, bias and tail wires are sized for at most 1 mA per µm of metal width. The front end draws 3.2 mA at tt and 3.6 mA at fast (5.67 and 6.78 mW in the bbpd bench, extracted).

| Wire | Width | Current |
|---|---|---|
| vdd and vss trunks (m3) and runs (m4) | 4 µm | receiver and detector, up to 3.6 mA |
| tail trunk (m3) | 1.5 µm | 1.36 mA |
| tail unit source and drain straps (m2) | 1.0 µm | 0.31 mA |
| PMOS load straps | 0.7 µm | 0.62 mA |
| output buffer straps | 0.8 µm | standing current of the buffer |
| copy and mirror straps | 0.5 µm | 0.45 mA |
| input pair straps | 0.4 µm | 0.31 mA a unit |
| other straps | 0.36 µm | signal |
| signal trunks (m3), links (m4) and runs (m4) | 0.5, 0.5 and 0.6 µm | signal |

## Results

The figures below come from the CI run of commit f747060 (`signoff run signoff/rioma_frontend.toml` in `bash .ci/run`). The rx bench simulates the extracted front end (capacitance only) at each corner, and the jitter is an estimate from .noise and the crossing slope.

| Figure | tt | slow | fast |
|---|---|---|---|
| rx_jitter, extracted (fs, limit 400) | 187.3 | 260.7 | 147.1 |
| ref slope at the detector's threshold, extracted (V/ns) | 10.86 | 9.46 | 10.62 |
| front end power, receiver and detector, extracted (mW) | 5.68 | 5.12 | 6.80 |

| Figure | Value |
|---|---|
| DRC errors (KLayout deck and Magic's full rules) | 0 |
| LVS | match |
| area (frontend.area_um2) | 32,861 µm² |
| wiring capacitance (frontend.wiring_fF) | 1,785 fF |

The wiring capacitance is the sum over every extracted capacitor. Most of it is on the supplies and inside the large devices. `python3 layout/net_capacitance.py` prints the sum on each net that the detector and the receiver's output depend on, from build/layout/frontend_extracted.spice. For the layout of commit f747060:

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| outm, outp | 10.6, 10.1 | ck, ckb | 12.6, 7.2 |
| x1, x2 | 3.8, 3.8 | dp, dn | 6.4, 6.2 |
| s | 5.1 | dpb, dnb | 10.0, 9.9 |
| set, reset | 7.2, 7.2 | idle, qtop, qbtop | 2.7, 2.6, 2.6 |
| q, qb | 11.7, 11.8 | early | 3.3 |
| ref | 84.9 | n3 | 72.1 |
| n1, n2 | 189.3, 192.3 | | |

Every mirrored pair of the detector is within 4.8 % of its twin (outm and outp), and n1 and n2 are within 1.6 %. About 51 fF of ref and 34 fF of n3 lie inside the output buffer's own devices (contact columns and gates of its 9 fingers), and 82 fF of each of n1 and n2 is coupling to the tail node between the input pair's source and drain columns.

The extraction moved the detector's turning point by 12 to 30 ps, and the trim capacitors grew from 3.31 to 3.65 µm to centre it again (doc/failures/bbpd-extracted-offset.md). The bbpd bench on the extracted front end then gives offsets of -1.0, -1.25 and -1.25 ps, hysteresis of 0.1, 0 and 0 ps and no sign error at tt, slow and fast (CI run of f747060).

## Planted fault

The fault gate_link (tests/faults/gate_link.patch) leaves out the m1 strap that joins the top and bottom gate pads of the interleaved input-pair units, so every other finger's gate floats. The [[fault]] entry of the front end's configuration redraws the GDS with it and expects LVS to fail.

## Extracted netlist

`make build` runs `signoff extract signoff/rioma.toml -D extraction= frontend`, which writes build/layout/magic/frontend.spice, a flat netlist with the schematic's port order. Internal nets take the instance path with an underscore: xrx/n1 becomes xrx_n1 and xpd/ckb becomes xpd_ckb. Devices are named X0, X1 and so on in Magic's order, one a finger, so benches probe nets rather than device names. layout/merge_fingers.py then merges the fingers of each device into one instance with m, keeping every node's junction area and perimeter, into build/layout/frontend_extracted.spice, which both configurations simulate (their `extracted` key). With every finger a device of its own, 100 ns of the front end ran about nine times slower than its schematic; merged, it runs within 20 % of it, with the same ref and early crossings at tt to the seven digits printed (10 fs). Extraction is capacitance only.
