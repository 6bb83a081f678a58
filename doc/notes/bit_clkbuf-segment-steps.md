# bit_clkbuf: short steps at the stage B carries

With every thermometer segment drawn the same size, the sweep at typical gave steps of 4.4 ps at code 16 and 1.9 ps at code 24 against about 6.5 ps elsewhere. The segments in stage B see the slowed edge from stage A, and near the top codes stage B no longer settles fully within half a period, so each of its segments bought less delay than the same capacitance in stage A.

We widened the two stage B segments by 5 % and 12 % over the stage A segment. The steps at codes 16 and 24 then came out at 7.9 and 7.6 ps at typical, within the 6.4 to 7.7 ps of the other steps.
