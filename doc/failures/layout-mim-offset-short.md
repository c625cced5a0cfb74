# MIM capacitors shifted off their own wiring

**What failed.** Moving the MIM capacitors 3.5 um into the core, away from the m3 trunks, broke LVS: the receiver's n1, cm and a PMOS gate merged into one net, and one capacitor top plate was left open.

**Cause.** The extra room was added to the capacitor's box, which sets where the script wires the plates. Magic's getcell places a cell by its own FIXED_BBOX, which had not changed, so every left-hand capacitor landed 3.5 um away from its tabs, and its plates touched unrelated bars. The mirrored right-hand copies were placed from the other edge and came out right, which hid the error in the picture.

**Fix.** The extra room is kept apart from the cell's box as a margin, used only to space the row, and the instance is placed from the box that getcell uses. The top-plate tab also stops at the edge of the MIM contact instead of overlapping it.
