# Lane: timing at 2.0 Gb/s

The stretch row lane_2g0 runs the lane bench at 2.0 Gb/s: a 500 ps unit interval, ck at 2.0 GHz,
the forwarded clock at 1.0 GHz and both word clocks at 250 MHz. The environment variable
SLICE_RATE_GBPS sets the rate for the model, its block decks and the lane bench, and the lane2g
bench sets it to 2.0. Each deck that follows the rate takes it as `.param unit`, whose default of
625p keeps every deck and figure of the 1.6 Gb/s benches as they were. The sampler bench stays at
1.6 Gb/s, because its trim search and decision time do not depend on the rate.

## What follows the rate

We read every timing constant of the decks and their Python readers and sorted them as below.
Constants not listed keep their values.

| deck | in unit intervals | kept in ns or ps | set for each rate |
| --- | --- | --- | --- |
| model pulse deck | ck period, slot grid, 2 + 16 UI pulse window, bit change 225 ps after the other phase's slot starts | tslot, idle exit, source edges | |
| model spine deck | cf period, four read cycles | 11.5 ns of settling for bit_clkbuf's coupling caps | |
| model tx_clkgen deck | ck period, stop at 0.8 ns + 8 UI, I settings half a UI earlier less 17.5 ps | 75 ps a coarse tap | |
| deskew bench | spine tap period, code onsets 175 ps after a falling input crossing, data step at 32 UI (inside code 1), probe edge after the second rising crossing, decision read 75 ps after ck falls | 350 ps search window of 128 cells | |
| lane deck | ck period, word period of 8 UI, neighbour pattern period, tsettle of 2.5 ns + 16 UI, tstop of 6 ns + 16 UI + the compared words | tword 3.81 ns, tden 2 ns, edges | tgrid |

tword can stay, because tx_ser captures each word on the falling edge of c8, at 6.68 ns at 1.6 Gb/s
and 6.05 ns at 2.0 Gb/s (typical), which leaves at least 1.7 ns either side of a word change at
3.81 ns plus whole word periods. The pulse window stays 2 + 16 UI, which is 8 ns at 2.0 Gb/s. The
even pulse's tail at its end is 0.9 mV there against 0.2 mV at 1.6 Gb/s, and the model's eye still
lies within 0.5 % of the lane's.

## Two deck traps

Neighbour grid. tx_clkgen leaves reset on the second falling edge of ck after rstb, so ci first
rises after ck's fourth rising edge at 1.6 Gb/s and after its fifth at 2.0 Gb/s. The drive windows
therefore fall on the other parity of the unit interval. At 2.0 Gb/s the even window is on from
3.28 to 3.75 ns and the odd one from 3.77 to 4.23 ns, plus whole ns (a 24 ns copy of the lane
deck that also saves the switch gates, typical, schematic). With tgrid at 0.39 ns each neighbour's even pattern would change inside its own even
window. No expression in unit gives both rates, so lane_words.py holds tgrid for each unit interval
and stops with an error at any other. At 2.0 Gb/s it is 1.03 ns, which keeps the change clear of the
even windows when they move 250 ps later (slow) or 160 ps earlier (fast), as they do at 1.6 Gb/s.

Settling time. The first word clock edge that loads PRBS bits only comes about 19.3 UI after
tword at both rates, at 15.83 ns at 1.6 Gb/s and 13.53 ns at 2.0 Gb/s. With tsettle left at
12.5 ns the bench's settling time (tsettle, 1 ns and the clock shift of tap 8) would sit 15 ps
ahead of that edge at 2.0 Gb/s, so a part could start one word later than the others and the parts
would no longer continue one sequence. With 2.5 ns + 16 UI it is 11.51 ns, 1.98 ns after the edge
before and 2.02 ns ahead of the first PRBS word.

## bit_clkbuf at 1.0 GHz

The deskew bench runs at the model's rate, since its AC-coupled conversion and load steps see
a shorter period. Figures are from the lane and lane2g benches' own block runs (typical, schematic).

| figure | 1.6 Gb/s | 2.0 Gb/s |
| --- | --- | --- |
| input crossing to aperture at codes 0, 16 and 31 (ps) | 160.8, 271.8, 367.1 | 162.8, 273.2, 361.6 |
| range (ps) | 206.3 | 198.8 |
| largest and smallest step (ps) | 7.85, 5.64 | 8.05, 4.80 |
| worst duty over codes 2 to 29 (%) | 50.80 | 51.00 |

## Results

From `signoff sim signoff/slice.toml lane2g --corner typical` and the same with `lane`, both on
commit 08df3dd, schematic. The lane runs on the model's own centring codes at each rate.

| figure | 1.6 Gb/s | 2.0 Gb/s |
| --- | --- | --- |
| chosen qsel, cd | I, 0 | I, 0 |
| centring codes, taps 1 to 16 | 13 to 11 | 4 to 2 |
| taps outside codes 2 to 29 | 0 | 0 |
| lane errors, bits | 0, 128 | 0, 128 |
| eye height (mV), width (UI) | 131.7, 0.928 | 125.1, 0.908 |
| model against lane, height and width error (%) | 0.1, 0.5 | 0.5, 0.4 |
| sampling instant from the eye centre, even and odd (ps) | -0.7, 1.5 | 3.8, 6.2 |
| energy (pJ/bit) | 10.9 | 10.2 |

The eye centre moves 62.5 ps earlier against the clock at 2.0 Gb/s, so at I and tap 0 every tap
centres within two codes of the bottom of the trainable window. Three settings hold all sixteen
taps in the model at 2.0 Gb/s: I and tap 0 (codes 4 to 2), Q and tap 1 (26 to 24) and Q and tap 2
(6 to 5). The rule keeps the one with the fewest coarse taps. Every other setting leaves 11 or 16
taps outside.

## With training

Since 5c0f731 the lane2g bench trains the logic on the model of the lane at 2.0 Gb/s before the
lane runs. At I and tap 0 the flips of the search at Q lie at codes 1 to 6, so some bits do not
hold both flips in codes 2 to 29 there, and training keeps Q and tap 1 with codes 25 to 22. The
lane on tap 16's code 22, tap 8's code 24 and trim 31 has 0 errors of 128 bits, an eye of
127.2 mV and 0.912 UI, and samples 8.2 and 6.6 ps before its eye centre (even, odd). The model's
eye is within 1.3 % in height and 0.2 % in width (lane2g at typical on 5c0f731, schematic).
