.subckt frontend inp inn fb fbb early ref ib vdd vss
xrx inp inn ref ib vdd vss rx
xpd ref fb fbb early vdd vss bbpd
.ends frontend
