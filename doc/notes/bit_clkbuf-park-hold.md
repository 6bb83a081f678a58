# bit_clkbuf: holding the coupled nodes through a park

A change of qsel or cd parks the forwarded clock for up to 2.4 ns, and bit_clkbuf's coupled nodes
(xm, xp) decay towards the replica's trip point vm meanwhile. The restart is then centred off the
trip point and tap 8 gets a short phase (doc/notes/mode_change-park-drift.md). We tried to hold
each coupled node on its own side of vm with a resistor from the output of its own polarity
(ckb to xm, ck to xp). The park row is met with it, but the same feedback adds about 20 ps to the
clock delay and breaks the top deskew codes at slow, so it is not ready to merge.

## Scratch deck

To size the feedback without the whole clock path we used a scratch deck, run with ngspice by
hand (schematic). It holds bit_clkbuf alone with the deskew bench's input (0 to 0.31 V through
31 ohm, 50 ps edges) and its loads (two rx_sampler and 20 fF on each phase), eight cycles at
800 MHz, then a 2.2 ns low park, a 2.2 ns high park and a 1.57 ns low park with five cycles
between them, and a 20 ns stop. It reads the shortest ck or ckb phase after the parks, the steady
delay from a rising input crossing to the next ck edge, and the levels at the end of the stop.
The deck is cheaper than mode_change (30 to 45 CPU-seconds) but kinder, because its parks are
clean. At typical and code 16 it read 524 ps without a fix where the mode_change bench reads 492.

| variant (code 16 unless noted) | corner | shortest phase after the parks | ck delay | ck, ckb after the stop |
| --- | --- | --- | --- | --- |
| as drawn | typical | 523.9 ps | 247.5 ps | 0.552 V, 0.700 V |
| as drawn | slow | 490.2 ps | 313.1 ps | 0.507 V, 0.657 V |
| as drawn | fast | 540.6 ps | 199.8 ps | 0.606 V, 0.742 V |
| 40 kohm | typical | 593.9 ps | 270.5 ps | 0.023 V, 1.173 V |
| 40 kohm | slow | 598.6 ps | 332.7 ps | 0.019 V, 1.114 V |
| 40 kohm | fast | 596.7 ps | 222.1 ps | 0.034 V, 1.226 V |
| 60 kohm | typical | 567.6 ps | 270.4 ps | 0.040 V, 1.154 V |
| 80 kohm | typical | 554.4 ps | 272.1 ps | 0.056 V, 1.137 V |
| 40 kohm and 0.5 pF in series | typical | 577.5 ps | 269.8 ps | 0.069 V, 1.128 V |
| 40 kohm and 2 pF in series | typical | 582.9 ps | 267.1 ps | 0.033 V, 1.166 V |

With 40 kohm a parked node settles about 115 mV from vm (a fifth of the output's distance from
vm), close to the coupled swing, and ck and ckb go to the rails once the clock has stopped. The
balanced operating point is still a solution, so a buffer that has never seen a clock still sits
at mid-supply in simulation (0.61 V on ck and ckb at typical).

## Mode change bench

The 40 kohm version, `signoff sim build/convfix/slice.toml mode_change --corner C`, schematic.
The figures before the change are those of doc/notes/mode_change-park-drift.md.

| corner | ck_phase_min_ps | q4_order_errors | first_duty_cd_pct | coupled_settled_mv | coupled_park_cd_mv |
| --- | --- | --- | --- | --- | --- |
| typical | 569.8 (492.4 before) | 0 | 54.35 | 133.9 | 121.0 |
| slow | 591.3 (417.0 before) | 0 | 51.58 | 86.5 | 106.8 |
| fast | 587.0 (529.3 before) | 0 | 53.33 | 152.5 | 127.8 |

The row holds at every corner, with 10 ps to spare at typical. At slow the held level lies above
the coupled swing, which is harmless because the first edge still moves the node by about
170 mV.

## Deskew bench

The deskew bench (`signoff sim build/convfix/slice.toml deskew --corner C`, with each corner's
own supply and temperature given by `--at`, schematic) moved far more than the picosecond or so
that the deskew tuning allows. The fast corner was not run as drawn on this copy.

| corner | aperture at code 0 | range | largest step | smallest step | ck range | duty_worst_pct |
| --- | --- | --- | --- | --- | --- | --- |
| typical, as drawn | 160.8 ps | 206.3 ps | 7.81 ps | 5.64 ps | 197.3 ps | 50.80 |
| typical, 40 kohm | 180.9 ps | 217.2 ps | 8.30 ps | 5.52 ps | 212.2 ps | 50.68 |
| slow, as drawn | 220.8 ps | 224.4 ps | 8.83 ps | 5.52 ps | 218.8 ps | 51.20 |
| slow, 40 kohm | 237.8 ps | 192.1 ps | 10.03 ps | 0.23 ps | 245.4 ps | 51.31 |
| fast, 40 kohm | 132.3 ps | 192.0 ps | 7.34 ps | 5.11 ps | 190.7 ps | 50.79 |

At slow the aperture offset at code 31 fell from 37.2 to -25.3 ps, the steps from code 24 up
shrank to between 0.2 and 1.7 ps, and the step into code 31 reached 10.03 ps against the 10 ps
limit of deskew_step.

The spine bench at typical (`signoff sim build/convfix/slice.toml spine --corner typical`,
schematic) confirms the added delay: dclk_tap16_ps went from 216.0 to 238.3 ps, while
clock_spread went from 13.4 to 14.4 ps and duty_far from 50.89 to 50.74 %. The mismatch bench
(`signoff sim build/convfix/slice.toml duty_mismatch --corner typical --samples 3`) read 50.56 to
52.89 % at code 29 and 50.18 to 50.85 % at code 2. It was not run as drawn on this copy, so the
widening by the duty loop is not measured there.

## Why it fell short

- The feedback carries the average of ck and ckb, so a duty error moves the bias of both coupled
  nodes the way that widens it. The loop gain grows with the edge time at the coupled inputs.
  At slow and code 31 the scratch deck's ck phases ran apart to 736 and 520 ps within 10 ns
  with 40 kohm (and with 40 kohm and 2 pF in series), while 60 and 80 kohm stayed near 639 and
  611 ps, as the buffer does without feedback. This is what broke the top codes at slow.
- The feedback slows the buffer at every code. Each variant added about 23 ps to the delay at
  typical and code 16 whatever its resistance. About 10 ps of that is the long rppd's own
  capacitance: the same resistors hung from ck, ckb, xm and xp with their far ends open added
  10.5 ps (258.0 against 247.5 ps, scratch deck). The rest comes from the feedback, which keeps
  the coupled node from drooping towards vm before the edge (xm crossed vm 122 ps after the
  input with 40 kohm, 110 ps without).
- A series cap takes the average out of the feedback but keeps the charge that a park puts on
  it. The first cycles after a park then stay off centre for the cap's time constant (20 ns
  with 0.5 pF), and 2 pF (about 37 by 37 um a side) was still too slow to stop the runaway.
- A weaker resistor keeps the slow top codes stable but leaves too little hold. With 60 kohm
  the scratch deck lost 26 ps against 40 kohm, and the mode_change bench read 24 ps less than
  the scratch deck at typical, so 60 kohm would miss 560 ps there. This estimate was not run.

A hold that does not see the duty cycle is still needed, for example bias resistors that open
while the clock is parked, which would leave the running waveform as it is.

## Attempt 4: a bias window after each edge

Each bias resistor now reaches vm through a transmission gate that is closed only for a short
window after every edge of ck. While the clock runs, the high and low phases each get one window
of the same length, so the centring does not depend on the duty cycle. When the clock parks, the
last window closes and xp and xm keep the level that a normal phase leaves them at. An AOI gate
compares ck and ckb with copies delayed through 10 kohm and about 2 fF to make the window. The
gates (2 um NMOS, 6 um PMOS) sit on the vm side and reach xp and xm through about 1 kohm of rppd.
A long, narrow NMOS from vm to each side sets the operating point before the first edge. The
buffer grows from 60 to 86 transistors. The cell is build/hold/cells/bit_clkbuf.sp, and every
figure below is schematic.

### Sizing on the scratch deck

We sized the window on the scratch deck described above (code 16 unless noted).

| variant | corner | shortest phase after the parks | ck delay |
| --- | --- | --- | --- |
| as drawn | typical | 523.9 ps | 247.5 ps |
| as drawn | slow | 490.2 ps | 313.1 ps |
| as drawn | fast | 540.6 ps | 199.8 ps |
| first sizing | typical | 592.3 ps | 259.1 ps |
| first sizing | slow | 517.3 ps | 332.1 ps |
| first sizing | fast | 611.3 ps | 208.7 ps |
| final | typical | 609.0 ps | 257.7 ps |
| final | slow | 592.9 ps | 334.8 ps |
| final, code 31 | slow | 510.2 ps | 417.2 ps |

The first sizing had 2 um gates of both types, 2 kohm in series and about 14 fF in each delay
chain. What we learned on the way to the final sizing:

- The window must close before the next edge reaches xm. If it still runs then, a park leaves
  the node further from vm than a running phase does, and the restart is off centre again.
- A weak window leaves more of the coupled swing at the next edge and adds delay. With about
  9 kohm of gate and resistor the conversion took about 10 ps longer at typical.
- Each gate type conducts better on one side of vm. With an NMOS alone xm settled 48 mV above vm,
  and with a PMOS alone 28 mV below it (typical). A 1:3 width ratio centres the duty at typical,
  where ck ran 622 and 628 ps while the clock was running.
- At slow, ck crosses mid-supply about 180 ps after the CML edge and takes about 400 ps from rail
  to rail. The window then opens about 400 ps after the CML edge. Without the capacitors in the
  delay chains it still closed only 30 to 39 ps before the next CML edge at slow, and ck then ran
  610 and 639 ps at typical. Larger window gates and a stronger first inverter opened it later.
- Two other holds failed here. A small inverter on xm, meant as an early copy of ck, lagged ck
  by 100 to 170 ps because its input swings only about 140 mV. A detector that opened the gates
  only after about 1.2 ns without an edge read 507 ps at typical, worse than as drawn.

### Mode change bench

`signoff sim build/hold/slice.toml mode_change --corner C`, on the first and the final sizing.

| sizing | corner | ck_phase_min_ps | q4_order_errors | first_duty_cd_pct | coupled_settled_mv | coupled_park_cd_mv |
| --- | --- | --- | --- | --- | --- | --- |
| first | typical | 582.4 | 0 | 51.01 | 125.8 | 138.7 |
| first | slow | 502.3 | 0 | 57.49 | 95.0 | 99.1 |
| first | fast | 611.9 | 0 | 50.51 | 116.5 | 142.5 |
| final | typical | 608.6 | 0 | 51.24 | 118.5 | 132.0 |
| final | slow | 556.6 | 0 | 54.32 | 100.1 | 101.9 |
| final | fast | 611.7 | 0 | 49.91 | 132.8 | 146.1 |

The row holds at typical and fast and misses by 3.4 ps at slow, against 492.4, 417.0 and
529.3 ps as drawn. We ran the slow deck that signoff assembled by hand with more vectors saved.
ck8 ran 636 and 616 ps before the first change, and its two phases after the cd park were 662
and 557 ps. The window opened about 400 ps
after each CML edge and closed 17 to 31 ps after the next one.

### Deskew, spine and mismatch benches

The final sizing, `signoff sim build/hold/slice.toml deskew --corner C`. Each run also covers its
corner at -20 C for deskew_step_cold. The as-drawn figures are in the deskew table above.

| corner | aperture at code 0 | range | largest step | smallest step | ck range | duty_worst_pct |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 174.8 ps | 205.4 ps | 8.23 ps | 4.47 ps | 198.7 ps | 51.38 |
| typical, -20 C | 176.6 ps | 209.0 ps | 8.57 ps | 4.79 ps | 201.2 ps | 51.78 |
| slow | 236.0 ps | 197.7 ps | 9.56 ps | 2.57 ps | 204.1 ps | 53.65 |
| slow, -20 C | 279.3 ps | 217.3 ps | 11.03 ps | -2.95 ps | 202.7 ps | 57.20 |
| fast | 130.4 ps | 183.6 ps | 8.32 ps | 2.72 ps | 181.2 ps | 48.32 |

At slow the duty of ck rises with the code, from 49.5 % at code 1 to 54.4 % at code 31, and
the steps above code 23 shrink to between 3.3 and 4.5 ps. deskew_duty misses at slow
(53.65 % at code 29), and at slow and -20 C both deskew_step_cold (11.03 ps) and the monotonic
check fail. Typical and fast hold every deskew row.

The spine bench at typical (`signoff sim build/hold/slice.toml spine --corner typical`) read
clock_spread 14.19 ps (13.40 as drawn), duty_far 50.70 % (50.89) and dclk_tap16_ps 232.0 ps
(216.0), so the window costs about 16 ps of clock delay. The mismatch bench
(`signoff sim build/hold/slice.toml duty_mismatch --corner typical --samples 3`) read 49.69 to
52.19 %, with 49.69 to 50.91 % at code 2 and 50.27 to 52.19 % at code 29. The same command on
signoff/slice.toml (as drawn) read 49.09 to 52.34 %, so the window does not widen the spread.

The window also slows the simulations, because its gates switch at every edge. duty_mismatch
took 437 CPU-seconds against 203 as drawn, and the spine bench 388 against 296 for the as-drawn
run quoted above.

### Why it fell short

- The window is timed from ck, and at slow ck arrives late and slowly. The window then overlaps
  the next edge, and how much it overlaps depends on the edge rate. Slower CML edges at the top
  codes and at -20 C move the centring, with the same symptoms as the feedback resistor.
- The gates and the AOI add 26 transistors and 14 to 16 ps of delay at typical and slow.
- Holding the window inside the phase at slow needs an edge detector that reacts before ck does,
  for example on cp and cm. A conversion without coupling capacitors would remove the drift
  altogether. Neither was tried.
