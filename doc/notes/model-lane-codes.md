# Model: the slice from block simulations, and the lane's codes

The model (model/) estimates the timing margin of all sixteen bits at a corner. It takes every
parameter from block simulations of that corner, run in the same sign-off run through the corner's
header and the schematic netlist, and keeps nothing between runs. It calls ngspice and knows
nothing of the logic.

## Block simulations

| deck | what it simulates | what the model takes |
|---|---|---|
| model/decks/pulse.sp | tx_vreg and tx_drv (leaving idle before the first edge) from bench de, do, ck and ckb sources through 50 ohm, io_pad, pkg_trace, io_pad, rx_term and two rx_sampler instances at rest; neighbours as 50 ohm sources with io_pad | an isolated 1 and an isolated 0 in an even and an odd slot; the 0 and 1 levels; vs; the TX pad crossing; the coupling from each neighbour (ac) |
| model/decks/spine.sp | two tx_drv clock lanes (leaving idle at 1.5 ns) from bench cf and cfb, pkg_trace, the clock front, bit_clkbuf_front at taps 1 to 12, whole bit_clkbuf at taps 13 to 16 at codes 31, 20, 10 and 0, each with a bit's clock pins, read over four cycles after 11.5 ns | crossing at the clock pads and at all sixteen taps; tap to ck at codes 0, 10, 20 and 31; ck to ckb; duty of ck |
| benches/deskew.sp | the deskew bench: bit_clkbuf with both samplers and 20 fF of deser load, 32 codes of five to nine cycles each, aperture search at codes 0, 15, 16, 23, 24 and 31 | the table from the input crossing to the aperture at every code; ck to the aperture at code 0 |
| benches/sampler.sp | one rx_sampler, trim search and input bisection | nominal trim code, LSB, both ends of the trim range, decision time |

Times in the pulse and spine decks share one axis. The data driver's ck and the clock lanes' cf
come from the same bench edges, so a slot starts at the same edge that launches a clock cycle.

## Equations

For a bit launched at slot k, with the pulse of its slot's parity p_even or p_odd (the mean of the
isolated 1 and 0, which absorbs most of the driver's asymmetry) and a neighbour's crosstalk q_j:

    v(t) = M + sum_k (a_k - 1/2) p(t - kT) + sum_j sum_k (b_jk - 1/2) q_j(t - kT)

M is the mean of the 0 and 1 levels over two slots, which keeps the notch between the driver's
phases and the flying caps' droop that both levels share, and T is 625 ps. Each neighbour's bits
are launched so that its TX pad crosses when the victim's does. The victim's TX pad falls about
30 ps later than it rises, so its crossing is taken as the mean of both edges of each isolated
bit.

The even sampler of the bit at tap i samples at t_i + A(code) after the start of an even slot,
where t_i is the tap's arrival and A(code) = buffer delay at code 0 + aperture(code) - ck delay at
code 0. The odd sampler fires one ck-to-ckb delay later. A sampler samples whichever slot its
phase falls in.

The statistical eye takes every other bit and every neighbour bit as independent and equally
likely. It adds 3 mV rms of Gaussian noise at the sampler input and moves the sampling phase with
sqrt(4^2 + 2^2) ps rms of Gaussian jitter. The 1e-12 contour at the sampler's threshold (0 V)
gives t_L and t_R, and the timing margin of a sampler is 2 min(t_s - t_L, t_R - t_s).

## Printed figures

| figure | meaning |
|---|---|
| tap_<i>_code | code that gives the weaker of the tap's two samplers the most margin |
| tap_<i>_dclk0_ps | clock pad crossing to the aperture at code 0 (D_clk(0)) |
| taps_outside_codes_2_29 | taps whose centring code lies outside 2..29 |
| margin_ideal_ui | least margin over 16 bits and 2 samplers, each bit at its centring code with a skew drawn from seed 16 |
| margin_ideal_early_ui, margin_ideal_late_ui | the same with every sampling point 10 ps early or late |

The drawn skews are uniform within +-12.5 ps (TX clock, package and aperture). The spine's share
of the +-25 ps skew budget is not drawn, because it is in the simulated tap arrivals.
margin_ideal_ui is not the specification's model_margin, which needs the trained codes and the
sampler offsets. The offset spread needs mismatch runs and is not in the model yet.

## The lane's codes

Until the logic exists, the lane runs at the codes that the model finds centre this lane, with
no random draws: the centring codes of tap 16 (the victim, code16) and of tap 8 (rx_clkdiv's
buffer, code8), and the sampler bench's nominal trim code for both samplers. The lane bench
(benches/lane_bench.py) runs the block simulations, the model, the lane deck at those codes and
lane_post. It then builds the model's waveform at the sampler input from the bits that the lane's
TX pads carried (victim and both neighbours), folds it exactly as lane_post folds the lane's, and
prints the model's eye height and width error as a percentage of the transistor figure.

## Results

From runs of the lane bench (`signoff sim signoff/slice.toml lane --corner C`, schematic,
while the bench was developed under that name). At fast the lane deck ran past the 25 minutes
of wall time that the bench then allowed it, on a loaded machine, and was stopped, so that corner
has no comparison. The limit is now 45 minutes.
Its model figures were computed afterwards from that run's own block outputs by the same code.

| figure | typical | slow | fast |
|---|---|---|---|
| code16, code8 (model's centring codes, applied) | 9, 10 | 0, 0 | 20, 21 |
| trim codes, both samplers | 32 | 32 | 32 |
| lane bit errors | 0 of 128 | 0 of 128 | not run |
| eye height, lane and model (mV) | 131.1, 130.3 | 135.1, 136.0 | |
| eye width, lane and model (UI) | 0.922, 0.931 | 0.904, 0.922 | |
| model_height_error_pct, model_width_error_pct | 0.6, 1.0 | 0.7, 1.9 | |
| D_clk(0) at taps 1, 8, 16 (ps) | 232, 237, 243 | 314, 318, 324 | 174, 179, 186 |
| taps with a centring code outside 2..29 | 0 | 16 | 0 |
| margin_ideal_ui (10 ps early, late) | 0.792 (0.760, 0.760) | 0.709 (0.741, 0.677) | 0.812 (0.780, 0.780) |
| block runs, CPU-seconds | 505 | 452 | 481 |
| lane deck, CPU-seconds | 1,148 | 1,027 | over 1,400, stopped |

In the whole CI runs on b618aa3 and aed0339 (schematic, same figures), after the model's decks
were cut (doc/notes/lane-run-time.md, third cut), the lane ran at codes 10 and 10 (typical), 0
and 0 (slow) and 20 and 22 (fast). D_clk(0) at taps 1, 8 and 16 read 232/237/242, 312/316/322 and
174/180/186 ps, margin_ideal_ui 0.800, 0.723 and 0.813, and the model's eye height and width
were within 2.0 % and 1.2 % of the lane's at every corner.

The model's old four-cycle deskew table missed the deskew bench's by up to 6.5 ps at slow after
the carry into code 24 (doc/notes/deskew-run-time.md), so the model now runs the deskew bench
itself and reads its table. In the whole CI run on 4ffd312 (schematic) the lane ran at codes 9 and 10
(typical), 0 and 0 (slow) and 20 and 21 (fast), D_clk(0) at taps 1, 8 and 16 read 232/237/243,
312/316/321 and 174/179/186 ps, margin_ideal_ui 0.800, 0.724 and 0.813, and the model's eye
height and width were within 2.1 % and 1.1 % of the lane's at every corner.

At slow every tap needs a code below 0, because D_clk(0) exceeds half a unit interval, so the
model leaves each bit at code 0, sampling late. The lane put ck16's rising edge 21 ps (typical)
and 22 ps (slow) ahead of its eye's centre, and the model's deskew deck puts the aperture 23 ps
after ck at code 0 at typical, so the even sampler sits within a few picoseconds of the lane's
eye centre.
