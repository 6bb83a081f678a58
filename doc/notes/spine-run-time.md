# Spine bench: run time

The spine bench took 34.2 minutes over its three corners in the fresh-clone sign-off run (15.2 at
slow), for 11.6 ns of simulated time. Reading the duty over eight settled cycles (see the note on
the far-tap duty) needs 25.4 ns, so the run had to get cheaper per nanosecond.

The deck holds the TX clock lane, the package, the RX clock front, sixteen whole bit_clkbuf and
three whole bits. Reading every tap's ck needs a real buffer at every tap, so the device count
stays. What we changed:

- The print step was 2 ps. In ngspice the print step also caps the time step, so the run took at
  least 5,800 steps over 11.6 ns. The transient now runs at a 10 ps print step with a 40 ps
  ceiling, and the time step follows the edges.
- Only the nodes that the measurements read are saved.

With a 22.6 ns run at typical (schematic, same cells, bit_clkbuf with three CML stages) a 10 ps
ceiling took 680 CPU-seconds and a 40 ps ceiling 592. The two agreed within 0.4 ps in every tap
arrival and ck crossing and within 0.02 % in duty. The 40 ps run took 2,699 accepted steps
(3,351 with the rejected ones), so the edges, not the ceiling, set the step. About 90
CPU-seconds of that run went to the operating point, where both kinds of gmin stepping fail and
source stepping converges.

The bench as it stands (25.4 ns, 10 ps print step, 40 ps ceiling, bit_clkbuf with two CML
stages, schematic) took, in `signoff sim signoff/slice.toml spine --corner CORNER -j 1`:

| corner | CPU seconds |
| --- | --- |
| typical | 590 |
| slow | 508 |
| fast | stopped at its operating point after 187 |
| fast, tx_clkgen before its reset synchroniser (ngspice by hand) | 685 |

At slow the run took 8.5 CPU-minutes against 15.2 minutes in the fresh-clone run, for more than
twice the simulated time. The fresh-clone figures are wall minutes of single-threaded runs, close
to CPU minutes. The machine carried other simulations during every run, so these times can move
by about 10 %.

The spine_front bench, which keeps whole buffers only at taps 8 and 16, took 367 CPU-seconds at
typical, 255 at slow and 486 at fast on the same cells.

## Idle start of the clock lanes

Read cycle by cycle (ngspice by hand on the spine deck at typical, schematic), the ck arrival at
tap 16 was still moving at 12.9 ns: 224.7 ps then, 221.0 ps at 23 ns. The clock lanes' regulators
started unloaded and took about 20 ns to reach their running level. With tx_clock's driver enable
held low until 2 ns, idle holds the flying caps charged and the regulators loaded, and the same
arrival is within 0.3 ps of 221.2 ps from 4.5 ns on, with the duty within 0.1 % from 6 ns. The
readings now start at the first pad edge after 6.9 ns and the run ends at 19.4 ns.

At slow, bit_clkbuf's AC-coupled conversion still settles for about 10 ns (its 10 kohm and
150 fF, at the slow passives). The bench's own check of that, duty_settle_pct, reads 0.11 % at
slow. The model's spine deck reads ck to ckb with a 5 ps bound, which failed from 6 ns at slow
(5.4 ps), so that deck keeps its 11.5 ns of settling.

| corner | spread_ps | duty_pct | duty_settle_pct | wall minutes |
| --- | --- | --- | --- | --- |
| typical | 13.85 | 50.76 | 0.02 | 7.2 |
| slow | 19.07 | 51.18 | 0.11 | 7.0 |
| fast | 16.65 | 50.72 | 0.01 | 8.4 |

These are `signoff sim signoff/slice.toml spine --corner C -j 1` runs on the cells of commit a47545b,
schematic, each with about seven other simulations on the machine.

## Step control and whole bits

In this deck the edges set the time step, not the 40 ps ceiling. With a 100 ps ceiling the
bench at typical read every figure within 0.01 ps of the 40 ps run and took 455 CPU-seconds,
with 2,742 time points (465 of them rejected) and 3.7 Newton iterations a point. The other
ways we tried to make the bench cheaper moved the figures beyond 0.5 ps in an arrival or
0.1 points in duty, measured against the whole CI run on e88cc40:

| change | corner | CPU seconds | largest change |
| --- | --- | --- | --- |
| bit_load at taps 1, 8 and 16 as well | typical | 249 | dclk_tap16_ps 1.53 ps early, duty_pct 0.20 points low |
| trapezoidal integration in place of gear | typical | 358 | tap_15_ps 0.64 ps early |
| trtol=20 | typical | 342 | dclk_tap1_ps 0.68 ps early |
| trtol=12 and a 19 ns stop | typical | 386 | dclk_tap1_ps 0.26 ps early |
| trtol=12 and a 19 ns stop | slow | 355 | dclk_tap8_ps 0.80 ps early |
| itl4=40 | typical | stopped at 434, unfinished | |

The rows for bit_load, trapezoidal integration and trtol=12 are `signoff sim signoff/slice.toml
spine` runs, and the others ran ngspice by hand on the assembled deck. All are schematic, on a
machine that carried other simulations.

bit_load was meant to stand for a whole bit's clock pins, but with bit_load in place of the whole
bits, dclk at taps 1, 8 and 16 read 1.4 to 1.5 ps earlier at typical and the far tap's duty 0.2
points lower. The three whole bits then accounted for about 40 % of the run, and the next section
replaces them with their clock pins instead. The bench
now only stops at 19 ns instead of 19.4 ns, 0.2 ns after the last edge it reads at fast
(ckb16's ninth rise). Every figure it prints was unchanged at typical, slow and fast, and the
runs took 414, 351 and 516 CPU-seconds (`signoff sim`, schematic, with other simulations on
the machine).

## Clock pins in place of the whole bits

Of a whole bit, ck and ckb reach only the clock inputs of the two samplers and the first inverter
of each of rx_deser's two shift-clock chains. Taps 1, 8 and 16 now carry bit_clock_pins instead
of rx_bit. It holds the bit's pad (io_pad, rx_term and the 5 fF pad wire), both rx_sampler at
trim code 33 with their 3 fF output loads, and the first two inverters of each shift-clock chain
at the deser's own sizes, written out as transistors. The second stage stays because its gate loads the
first, whose Miller charge lands on ck. The deser's 17 flops and its later inverters are left
out, which takes each of these bits from about 430 transistors to 136.

Against the whole-bit runs above (19 ns stop), every figure the bench prints moved by at most
0.003 ps or 0.003 points:

| corner | largest change in a time | largest change in duty | CPU seconds, whole bits | CPU seconds, clock pins |
| --- | --- | --- | --- | --- |
| typical | 0.003 ps (dclk_tap8_ps) | 0.003 points (duty_settle_pct) | 414 | 270 |
| slow | 0.002 ps (tap_9_ps) | below 0.001 points | 351 | 221 |
| fast | 0.002 ps (dclk_tap1_ps) | below 0.001 points | 516 | 328 |

Both sets are `signoff sim signoff/slice.toml spine --corner C -j 1` runs, schematic, on the same
cells, with other simulations on the machine.

The runs above took rx_deser_inv from the deser's file. The subcircuit now writes those four
inverters out as transistors of the same sizes, so no bench includes a library cell's file
itself; one spine run at typical on it read every figure as in the table.

Among the single edges that the duty sums are built from, ckfall3 and ckbrise3 at typical moved
by 0.12 and 0.13 ps. That is where the time steps fall. With the ceiling at 10 ps (ngspice by
hand on both assembled decks at typical) the two versions agreed within 0.002 ps in every edge
and crossing the deck measures, and within 0.001 points in duty.

The duty_mismatch bench's far tap carried a whole bit too and now carries bit_clock_pins. Its
three mismatch samples at typical read 50.590, 51.055 and 51.825 % against 50.589, 51.055 and
51.825 % with the whole bit (code 29, the row's figure; code 2 moved by at most 0.0004 points),
and took 160 CPU-seconds in all against 364 (`signoff sim signoff/slice.toml duty_mismatch
--corner typical -j 3`, schematic).

## Model spine block

The model's spine deck ran to 24 ns to read eight cycles after 11.5 ns. It now reads four, so
the run stops at 19 ns. At slow the far tap still creeps (the buffer delay by about 0.1 ps a
cycle), so the shorter read shifts the slow figures most. Each figure below is the model's own
(model.clock.spine_of with a data edge of 0.55 ns), from run_spine on the header and cells of
the lane bench in the whole CI run on e88cc40, schematic, run by hand one after another:

| figure | corner | 8 cycles to 24 ns | 4 cycles to 19 ns |
| --- | --- | --- | --- |
| pad, ps | typical | 694.43 | 694.41 |
| tap 16, ps | typical | 765.05 | 765.04 |
| buffer, ps | typical | 148.59 | 148.66 |
| odd, ps | typical | 625.00 | 624.99 |
| duty, % | typical | 50.467 | 50.466 |
| pad, ps | slow | 882.92 | 882.94 |
| tap 16, ps | slow | 957.48 | 957.51 |
| buffer, ps | slow | 215.20 | 215.39 |
| odd, ps | slow | 624.78 | 624.62 |
| duty, % | slow | 50.392 | 50.380 |
| pad, ps | fast | 573.83 | 573.81 |
| tap 16, ps | fast | 640.28 | 640.27 |
| buffer, ps | fast | 110.03 | 110.04 |
| odd, ps | fast | 625.02 | 625.02 |
| duty, % | fast | 50.525 | 50.525 |

Every tap moved by at most 0.023 ps. The runs took 91, 75 and 102 CPU-seconds before and 72, 66
and 68 after (typical, slow, fast), and the time points fell by a fifth at each corner (2,739
to 2,167 at typical). A 40 ps ceiling in the same deck moved the pad crossing by 2.3 ps at
typical, so the deck keeps its 10 ps ceiling.

## Trapezoidal integration on the gear decks

Four decks in CI integrate with gear: spine, mode_change, duty_mismatch and clk_rx. We ran each
with ngspice's default trapezoidal integration (`.option klu`, no method) at every corner CI runs
it, and compared every printed figure with the whole CI run on f546f70. A deck would switch only
if every figure stayed within 0.5 ps in a delay, spread or arrival, 1 ps in a phase, park or
pulse width, 0.05 points in duty and 1 mV in a swing, with counts and row verdicts unchanged and
at least 8 % less CPU time. No deck met all of that. The spine bench now integrates with the
trapezoidal method all the same, because runs at trtol=1 (below) show that its one figure
outside, duty_ckb_pct at slow, is the bench's own step error, about as large with gear. The
mode_change bench also takes it. Its changes are a few picoseconds on phases of 420 to 550 ps,
and the row it carries is missed by 30 to 140 ps either way. duty_mismatch and clk_rx keep
gear, since they save too little. None of the decks gave a reason for gear in a comment.

| deck | corner | CPU seconds, gear | CPU seconds, trapezoidal | time points, gear | time points, trapezoidal | largest change |
| --- | --- | --- | --- | --- | --- | --- |
| spine | typical | 318 | 256 | 2,143 | 1,716 | dclk_tap1_ps 0.24 ps early, duty_ckb_pct 0.03 points high |
| spine | slow | 249 | 211 | 1,734 | 1,354 | duty_ckb_pct 0.07 points high, tap_16_ps 0.33 ps early |
| spine | fast | 405 | 322 | 2,709 | 2,168 | dclk_tap16_ps 0.18 ps early, duty_settle_pct 0.01 points low |
| mode_change | typical | 185 | 139 | 2,079 | 1,624 | ck_phase_min_ps 3.1 ps long, first_duty_cd_pct 0.20 points low |
| mode_change | slow | 157 | 110 | 1,729 | 1,318 | ck_phase_min_ps 1.9 ps long, pad_park_qsel_ps 1.8 ps short |
| mode_change | fast | 217 | 187 | 2,562 | 2,053 | pad_park_cd_ps 4.1 ps long, ck_phase_min_ps 1.8 ps short |
| duty_mismatch | typical, three samples | 190 | 180 | 477 to 502 a code | 445 a code | duty_code2_pct 0.04 points high (sample 1) |
| clk_rx | fast, 1.14 V, 105 °C | 68 to 74 | 58 to 75 | 2,044 | 2,044 | swing_far_mv 0.20 mV high |

The gear runs repeated the CI run's figures exactly. Every row verdict was unchanged, and
q4_order_errors stayed 0.

- spine. Trapezoidal integration took a fifth fewer time points and 15 to 20 % less CPU time,
  and its arrivals, dclk and spread stayed within 0.33 ps. At slow, duty_ckb_pct moved by 0.073
  points, over the 0.05 allowed (duty_pct, the row's figure, moved by 0.047). The saved taps and
  bit_clkbuf's coupled nodes at taps 1, 8 and 16 show no step-to-step oscillation above 10 µV.
  Every edge came earlier in absolute time, by about 5.4 ps at typical, 3.1 ps at slow and 2.3
  ps at fast, which no printed figure reads.
- mode_change. It was 14 to 30 % cheaper, but ck_phase_min_ps moved by 1.8 to 3.1 ps, the parks
  by up to 4.1 ps and first_duty_cd_pct by up to 0.20 points. The qsel and cd0 lines ring after
  their 50 ps ramps (about ±1 mV from one step to the next, decaying over some 80 ps), which gear
  damps.
- duty_mismatch. Every figure stayed within 0.04 points, but the run was only 5 % cheaper (2 %
  in a first pair of runs), because its 20 ps step limit sets most of the steps. The far tap's
  p16 and n16 zigzag by up to 0.07 mV with trapezoidal integration.
- clk_rx. The 2 ps step limit sets every step, so both methods take the same 2,044 points and
  about the same Newton iterations (4,398 with gear, 4,474 trapezoidal). Four pairs of runs gave
  no consistent saving (CPU seconds in the table), so there is none to take.

To see which method is nearer the truth in the spine bench, we ran it again with trtol=1 (gear at
every corner, trapezoidal at slow as well). At slow the two tight runs agreed within 0.007 ps in
dclk, 0.09 ps in the taps and 0.008 points in duty. Against the tight gear runs, the gear bench
as it stands is off by up to 0.57 ps (dclk_tap16_ps at typical) and 0.04 points (duty_ckb_pct at
slow), and the trapezoidal one by up to 0.34 ps and 0.05 points. At slow the two methods lie on
either side of the tight runs in duty_ckb_pct, 0.036 points below and 0.037 above. The bench's
own step error is therefore about as large as the tolerance, and neither method is closer in
every figure. The tight runs put every edge 4.3 to 9.3 ps earlier in absolute time than the gear
bench, so trapezoidal integration moves the absolute edges towards them. The spine bench takes
it for the 15 to 20 % of CPU time.

| corner | run | spread_ps | duty_ck_pct | duty_ckb_pct | dclk_tap16_ps | tap_16_ps | CPU seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | gear | 13.401 | 50.891 | 50.416 | 216.005 | 71.325 | 318 |
| typical | trapezoidal | 13.409 | 50.863 | 50.444 | 215.769 | 71.196 | 256 |
| typical | gear, trtol=1 | 13.173 | 50.911 | 50.435 | 215.433 | 71.111 | 638 |
| slow | gear | 18.506 | 51.434 | 50.521 | 271.239 | 75.462 | 249 |
| slow | trapezoidal | 18.519 | 51.387 | 50.594 | 271.096 | 75.131 | 211 |
| slow | gear, trtol=1 | 18.601 | 51.432 | 50.557 | 271.296 | 75.085 | 470 |
| slow | trapezoidal, trtol=1 | 18.614 | 51.440 | 50.552 | 271.299 | 75.032 | 361 |
| fast | gear | 16.212 | 50.779 | 50.398 | 178.536 | 67.014 | 405 |
| fast | trapezoidal | 16.258 | 50.781 | 50.392 | 178.359 | 67.040 | 322 |
| fast | gear, trtol=1 | 16.086 | 50.770 | 50.413 | 178.157 | 66.941 | 855 |

Every run was `/usr/bin/time -f %U signoff sim CONFIG BENCH --corner C -j 1 --out DIR`, schematic,
with `--samples 3` for duty_mismatch and `--at vdd=1.14 --at temp=105` for clk_rx. CONFIG was a
copy of signoff/slice.toml pointing at copies of the decks, which differed from benches/ in the
`.option` line, in a few more saved nodes and in a `write` of the waves for the ringing check.
Gear and trapezoidal runs went side by side on a machine that carried up to nine simulations.

## Truncation tolerance

The lane and tx_clocks benches now run at trtol=10, and we tried the same on this deck (`.option
klu trtol=10` against ngspice's default of 7). It would be taken if every figure stayed within
0.5 ps in a delay, spread or arrival and 0.05 points in duty of the whole CI run on 35c8dae, for
at least 6 % less CPU time. At fast the duty moved by 0.057 points (duty_pct and duty_ck_pct) and
duty_ckb_pct by 0.053, so the deck keeps the default. trtol=9 then moved duty_ckb_pct by 0.052
points at slow, and we stopped there.

| trtol | corner | time points | Newton iterations | CPU seconds | largest change in a time | largest change in duty |
| --- | --- | --- | --- | --- | --- | --- |
| 7 | typical | 2,010 | 7,768 | 227.2 | | |
| 10 | typical | 1,778 | 7,034 | 203.6 | tap_13_ps 0.31 ps late | duty_ckb_pct 0.044 points low |
| 9 | typical | 1,860 | 7,290 | 274.5 | dclk_tap8_ps 0.21 ps late | duty_ckb_pct 0.029 points low |
| 7 | slow | 1,609 | 6,171 | 196.7 | | |
| 10 | slow | 1,342 | 5,254 | 164.7 | tap_16_ps 0.46 ps late | duty_settle_pct 0.037 points high |
| 9 | slow | 1,380 | 5,474 | 212.9 | dclk_tap8_ps 0.08 ps early | duty_ckb_pct 0.052 points low |
| 7 | fast | 2,508 | 9,879 | 296.2 | | |
| 10 | fast | 2,222 | 8,791 | 269.8 | tap_7_ps 0.15 ps late | duty_pct 0.057 points low |
| 9 | fast | 2,323 | 9,276 | 310.2 | dclk_tap16_ps 0.16 ps late | duty_pct 0.026 points low |

The trtol=7 runs printed every figure of the CI run to the last digit. trtol=10 took 9 to 15 %
fewer iterations and 9 to 16 % less CPU time than the runs at 7, which went alongside them at
typical and fast and a few minutes before them at slow. trtol=9 took 6 to 11 % fewer iterations,
but its runs came half an hour later on a busier machine, so their CPU seconds can't be set
against the runs at 7. Every row verdict stayed as it was.

Each run was `/usr/bin/time -f %U ngspice -b run.sp` with signoff's start-up file on a copy of the
deck that signoff wrote for the corner in that CI run (schematic), with the `.option` line changed
and `rusage all` added at the end for the counts. The machine carried five to seven other
simulations throughout.
