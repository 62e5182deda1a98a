* supply (vsup, from bvdd, in each bench) and ground, 1 nH wires with Q = 20 at 1 GHz
lvdd bvdd vddw 1n
rvdd vddw vdd 0.314
lgnd vss gndw 1n
rgnd gndw 0 0.314
