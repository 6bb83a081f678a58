# resolute-spine

resolute-spine is a ground-referenced die-to-die data slice for a networking chiplet, in IHP SG13G2
CMOS at 1.2 V. Sixteen single-ended data pins run at 1.6 Gb/s beside a forwarded 0.8 GHz clock pair
over a 25 mm organic package trace. Each pin is driven by a half-rate flying-capacitor driver that
swings ±100 mV around ground, so the line idles at 0 V and the supply current does not depend on the
data. On the receiving die the clock pair drives a distributed-loaded spine, on which sixteen per-bit
clock buffers with 5-bit deskew sit at the pitch that keeps the loaded line matched to its
termination. Each bit has two trimmed PMOS-input samplers and a 2:8 deserialiser. Every block is a
hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. SystemVerilog
logic trims the samplers, finds the clock phase and each bit's deskew code, aligns the words and
checks them with PRBS7.

The samplers deviate from the specification, which names a StrongARM. Each is an integrating PMOS
pre-amplifier whose tail never switches off, followed by a separate NMOS latch clocked one inverter
earlier, and an SR latch. A single-stage PMOS StrongARM decided a 5 mV input in 402 ps at typical
against the plan's 150 ps, because its pair sat in triode after about 30 ps
(`doc/notes/rx_sampler-decision-time.md`). The split sampler costs about 470 µA of static current.
Drawn and extracted, it takes 383 ps at typical and 492 ps at slow for 5 mV, and the drawing
adds about 60 fF of wiring to each pre-amp node. The plan's 150 ps stays in `signoff/pending`.

## Block diagram

    TX die                                           package (25 mm)           RX die
    d[7:0] @200M -> tx_ser 8:2 --de/do--> tx_drv --> io_pad == pkg_trace ==> io_pad + rx_term
                      ^ ci, c4, c8          ^ vs                                 |-> rx_sampler (ck)  --.
    ck1600 -> tx_clkgen              tx_vreg <- bias <- 50 uA                   |-> rx_sampler (ckb) --+-> rx_deser 2:8 -> r[7:0]
                |  cf (I or Q, then 0 to 3 coarse taps)                               ^ ck/ckb          ^ q4 (200 MHz)
                +-> tx_drv x2 (clkp, clkn) ==> io_pad == pkg_trace ==> clk_rx -> spine_drv -> spine (1 mm)
                                                                                        |-> bit_clkbuf x16 (5-bit deskew)
                                                                                        '-> rx_clkdiv /4 at tap 8

## Results

Figures are from the whole sign-off run on commit d492e48 (`bash .ci/run` in a fresh clone with an
empty HOME). bit_clkbuf and rx_sampler are simulated from their C-only extraction in every bench
that uses them, and the other blocks from their schematics with the kit's junction areas. A bench
column that says extracted holds the drawn cells. Each row's limit is the specification's, or the
project's where the row is the project's own. Where a bench has mismatch samples, the worst sample
is given.

| row | limit | unit | typical | slow | fast | bench |
| --- | --- | --- | --- | --- | --- | --- |
| lane_errors | 0 | bits | 0 | not run, pending | 0 | lane, on codes trained on the model of the lane, extracted |
| lane_bits | >= 127 | bits | 128 | not run, pending | 128 | lane, extracted |
| eye_height | >= 70 | mV | 133.4 | not run, pending | 129.6 | lane, extracted |
| eye_width | >= 0.55 | UI | 0.928 | not run, pending | 0.933 | lane, extracted |
| model_height | <= 20 | % | 1.1 | not run, pending | 1.2 | lane (model against lane), extracted |
| model_width | <= 20 | % | 0.3 | not run, pending | 0.7 | lane (model against lane), extracted |
| taps_outside_codes_2_29 | 0 | taps | 0 | not run, pending | 0 | lane (model), extracted |
| clock_spread | <= 25 | ps | 14.7 | 23.3 | 18.1 | spine, extracted |
| duty_far | 47..53 | % | 49.20 | 48.04 | 49.58 | spine, extracted |
| deskew_range | >= 100 | ps | 176.0 | 176.5 | 160.5 | deskew, extracted |
| deskew_step | <= 10 | ps | 7.02 | 7.58 | 6.54 | deskew, extracted |
| deskew_monotonic | >= 0 | ps | 2.35 | 2.50 | 1.49 | deskew, extracted |
| deskew_decode | 0 | gates | 0 | 0 | 0 | deskew_decode, extracted |
| deskew_duty | 47..53 | % | 48.93 | 47.12 | 49.50 | deskew, extracted |
| sampler_offset | <= 10 | mV | 0.78 | 0.78 | 1.09 | sampler, worst of 20 samples, extracted |
| tx_reset_order | 0 | releases | 0 | 0 | 0 | tx_clocks |
| tx_iq_reset | <= 5 | ps | 1.83 | 3.20 | 1.56 | tx_clocks |
| tx_first_phase | >= 560 | ps | 628.2 | 629.4 | 626.5 | tx_clocks |
| tx_change_phase | >= 560 | ps | 617.7 | 612.7 | 621.7 | tx_clocks, 80 changes |
| tx_cf_duty | 49..51 | % | 50.48 | 50.62 | 50.28 | tx_clocks, second cycle after each park |
| idle_level | <= 5 | mV | 0.001 | 0.001 | 0.001 | idle |
| idle_resume | >= 90 | % | 100.5 | 102.3 | 98.9 | idle |
| mode_change_ck_phase | >= 560 | ps | 374.8, missed | 59.7, missed | 450.7, missed | mode_change, longest park, extracted, pending |
| mode_change_q4_order | 0 | edges | 0 | 1, missed | 0 | mode_change, extracted, pending |
| duty_far_mismatch (3 samples at codes 2 and 29) | 47..53 | % | 48.34 | | | duty_mismatch, extracted |
| deskew_step_cold (slow devices at -20 °C) | <= 10 | ps | | 8.17 | | deskew, extracted |
| spine_swing_hot_low (fast devices at 1.14 V, 105 °C) | >= 300 | mV | | | 305.6 | clk_rx |
| logic_bench | 0 | checks | 0 | | | logic (13 cases around the model of the typical corner's extracted block runs) |
| logic_reset | 0 | outputs | 0 | | | reset (Icarus) |
| model_margin | >= 0.3 | UI | 0.696 | 0, missed | 0.733 | model (sixteen bits trained by the logic, model), pending |
| trained_code_from_best | <= 1 | codes | 1 | 2, missed | 1 | model (finding R2, model), pending |
| energy | <= 6 (stretch) | pJ/bit | 11.4 |  |  | lane, extracted |
| lane_2g0 | 0 (stretch) | bits | 0 of 128 | | | lane2g (2.0 Gb/s, codes trained at that rate), extracted |

bit_range, the row of `signoff/bit_clock.toml`, reads 161.8, 155.5 and 150.98 ps at typical, slow
and fast on the drawn bit_clkbuf with its two drawn samplers (same run, extracted layout).

At slow no row of the lane or the model bench is met. Training on the model of the lane keeps Q
and tap 0 with 4 of the 16 bits, leaves bit 16 without a code, and the lane bench stops before the
transistor lane (the model bench, with its per-bit skews, holds 5). The drawn bit_clkbuf's window from code 2 to 29 is 158.5 ps at slow, against
about 150 ps between the coarse settings there plus 30 to 55 ps between the two flips of a bit, so
the flips of most bits fall at the edge of every setting's window. Five recorded attempts on the
sampler's clock inverter, the deskew loads and the replica held at most 13 bits
(`doc/notes/lane-slow-extracted-window.md`), and these rows stand in `signoff/pending`. The same
drawn buffer also drifts further while the forwarded clock is parked at slow, so ck8 carries a
59.7 ps runt after the longest park and rx_clkdiv takes one step out of order.

The lane carries PRBS7 from tx_ser through the flying-capacitor driver, the package trace with
two neighbours at full strength, the samplers and rx_deser, with the whole forwarded-clock path
in front of the victim's bit clock buffer. The deck runs three times side by side, 46, 41 and 41 ns,
on three parts of the PRBS7 period, and the runs compare 48, 40 and 40 bits after the pipeline has
filled. That is a short run: it shows no low error rate, and ngspice adds no device noise in a transient.

The lane2g bench runs the same entry at 2.0 Gb/s (`SLICE_RATE_GBPS=2.0`): the block runs, the
model, the training and the lane all take a 500 ps UI and a 1.0 GHz forwarded clock. At typical
the logic keeps Q and tap 0, and the lane on tap 16's code 5 and tap 8's code 6 carries 128 bits
without error, with an eye of 124.7 mV and 0.910 UI. The model's eye is within 0.5 % of it (same
run, extracted; `doc/notes/lane-2g0-timing.md` has the schematic runs).

Every other row of the specification (IBIS and the logic's flow) is not built yet and stands in `signoff/pending`, as do the plan figures that are missed. The
crossed-corner runs, which the locked corners do not cover, are in `doc/corners.md`.

## Clock phase

The forwarded clock leaves the TX at one of eight phases. tx_clkgen passes cf through an I/Q mux
(Q is UI/2 after I) and a coarse delay of 0 to 3 taps, and ci through a copy held at I and tap 0,
so the data launch does not move. qsel and cd come from the chiplet's sideband at any time. They
are synchronised on the falling edge of Q, and a change parks cf low for one cycle so that no cf
phase is cut short. The per-bit deskew then only has to cover one coarse gap plus the skews along
the spine.

The figures below come from the same sign-off run (lane, tx_clocks and mode_change benches; the
lane and mode_change with the drawn cells extracted). tx_clocks reads each setting on cf's second
rise after its park, because the first rise comes up to 7.2 ps late at slow
(`doc/notes/tx_clkgen-first-edge-after-park.md`). The lane bench stops after training at slow, so
its column there is empty.

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| setting trained on the model of the lane, lane | Q, 1 | Q, 0 with 4 bits, pending | Q, 2 |
| trained codes at taps 16 and 8, lane | 5, 6 | | 13, 15 |
| setting by the centring-code rule, model | Q, 1 | | Q, 2 |
| coarse tap d, tx_clocks (ps) | 112.5 | 162.1 | 80.8 |
| I-to-Q step at taps 0, 1, 2, 3, tx_clocks (ps) | 310.5, 310.6, 310.2, 310.3 | 309.6, 309.4, 309.3, 308.9 | 311.4, 311.1, 311.1, 311.1 |
| cf against ci at I and tap 0, tx_clocks (ps) | -7.8 | -10.9 | -6.3 |
| centring codes at the model's setting, taps 1 to 16 | 7 to 6 | | 17 to 14 |
| D_clk(0) at taps 1, 8, 16 (ps) | 464, 469, 475 | | 367, 372, 379 |
| lane sampling instant from its eye centre, even and odd (ps) | -3.8, -0.1 | | -5.2, -2.7 |
| tap delay change over ±30 mV of TX supply, taps 1 to 3, tx_clocks (ps) | 8.8, 20.0, 30.1 | 15.2, 33.6, 49.3 | 5.5, 12.1, 19.0 |
| longest park at the pad, I and tap 0 to Q and tap 3, mode_change (ps) | 2527.6 | 2679.5 | 2435.8 |

The drawn bit_clkbuf and sampler add about 240 ps to D_clk(0) at typical against their
schematics (226 to 237 ps on a433b00), and the lane now trains at Q with one or two coarse taps. The lane runs at the setting and codes that the logic trains on a
model of that lane (see Model). The logic keeps the setting with the most bits whose two flips lie
in codes 2 to 29, then the fewest coarse taps, then the median code nearest 16. The model also
applies the same rule to its own centring codes, which gives the row taps_outside_codes_2_29. At
typical and fast the two rules keep the same setting, and the lane samples within 5.2 ps of its
own eye centre. At slow no setting holds more than 5 bits (see Results and
`doc/notes/lane-slow-extracted-window.md`).
A change parks every RX clock too, and bit_clkbuf's AC-coupled
conversion drifts while the clock stands still, so after the longest park tap 8's clock gets one
phase shorter than the 560 ps that the mode_change bench holds it to (pending,
`doc/notes/bit_clkbuf-park-hold.md`).

![Eye at the sampler input, lane bench at typical, drawn cells extracted (make lane on df58538)](doc/plots/eye_typical.png)

![Package trace insertion loss, channel bench at typical](doc/plots/channel_loss.png)

## Model

The Python model (`model/`) estimates the eye and the timing margin of all sixteen bits at a
corner. Its parameters come from block simulations that the lane bench runs at the same corner:
the data pulse response of an isolated 1 and 0 in both driver phases, the neighbours' coupling,
the spine's sixteen tap arrivals and far-tap duty, the deskew table to the sampler aperture and
the sampler's trim, and cf's delay against ci at each of the eight coarse settings. The lane bench
then builds a slice whose sixteen bits are copies of this lane at their own spine taps, with no
skew and the nominal sampler's offset, and runs the logic on it in Icarus (`tb/training.py`). The
transistor lane takes the setting that the logic keeps, tap 16's deskew and trim codes for the
victim and tap 8's deskew code for rx_clkdiv's buffer (findings R4 and R8), and the bench prints
them. It then compares the model's eye at the sampler input with the lane's on the same bits. The
model's equations are in `doc/notes/model-lane-codes.md`.

### Model bench

The model bench (`benches/lane_bench.py --margin`, row model_margin) takes the same entry as the
lane bench and stops before the transistor lane. Its block runs add two sets of figures:

- 32 mismatch samples of the sampler at its corner, named seeds 101 to 132, each bisected to its
  signed offset at trim code 32;
- tx_clkgen at the TX supply 30 mV below and above the corner's, for the coarse taps' drift. These
  two runs follow training and take only the kept setting and tap 0 of its qsel.

The logic then trains sixteen bits in Icarus on the model, with per-bit skews within ±12.5 ps
(seed 16) about the spine's simulated taps and the 32 simulated offsets. The margin is the least
1e-12 timing margin over the sixteen bits and both samplers at the kept setting and the trained
deskew and trim codes, each sampler at its own residual threshold. It is taken at the trained
point and with the point moved early and late by the drift, which is 10 ps plus half of the kept
setting's coarse-tap change over ±30 mV of TX supply (finding C1). `margin_ui` is the least of the
three. A bit that training leaves without a code has no margin. The bench also prints each bit's
trained code against the code of the model's best margin at its samplers' thresholds (finding
R2), and the row trained_code_from_best holds the largest difference to one code.

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| margin_ui, row model_margin (UI) | 0.696 | 0, pending | 0.733 |
| margin at the trained point, early, late (UI) | 0.779, 0.696, 0.706 | 0, 0, 0 | 0.788, 0.733, 0.752 |
| kept setting | I, 3 | Q, 0 | Q, 2 |
| coarse-tap change over ±30 mV, drift applied (ps) | 31.6, ±25.8 | 0, ±10 | 14.5, ±17.2 |
| bits trained, mission words in error | 16, 0 | 6 (5 held), 0 | 16, 0 |
| sampler offset sigma and worst of 32 samples (mV) | 18.8, 30.9 | 16.1, 26.6 | 18.3, 30.9 |
| worst residual threshold after trim (mV) | 2.4 | 1.6 | 2.7 |
| largest trained code from the best-margin code, row trained_code_from_best | 1 | 2, pending | 1 |
| sampler decision for 5 mV, sampler block (ps) | 383.1 | 491.6 | 268.9 |

These figures come from the whole sign-off run on d492e48 (model, on block runs with the drawn
cells extracted). The margin is an estimate of the model. It assumes 4 ps rms of clock jitter,
2 ps rms of data jitter and 3 mV rms of noise at the sampler input, and no drift other than the
one applied. The drawn sampler's offsets spread about twice as wide as the schematic's (8.3 mV
sigma at typical on a433b00), and its trim range of -43 to +69 mV at typical still covers the
worst sample. The plots come from `make model` at typical on df58538, whose model bench gave the same figures.

![Training trace of bits 1, 8 and 16, model bench at typical (model on extracted block runs)](doc/plots/training_typical.png)

![Bathtub of bit 16 at its trained point, model bench at typical (model on extracted block runs)](doc/plots/bathtub_typical.png)

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one part a file, with `slice_logic` as its
top. It holds the TX half (sixteen `tx_lane`) and the RX half (capture, checkers, calibration,
sequencer and registers). Yosys synthesises it without latches (`tests/test_rtl.py`).

| clock | rate | runs | stops |
| --- | --- | --- | --- |
| ck200_tx | 200 MHz, tx_clkgen's c8 | tx_lane: a 16-bit word at 100 MHz to 8-bit words for tx_ser, patterns data, PRBS7, 1010, 0x00FF and idle | never |
| ck200 | 200 MHz, rx_clkdiv at tap 8 | rx_lane (r0..r7 taken on the falling edge), sample counts, alignment search, PRBS7 checker | in TX reset, with the clock lanes idle, and one forwarded clock cycle at each park |
| clk_ref | 100 MHz, the RX die's own | train_seq, offset_cal, deskew_cal, regs, every time-out and the code walkers | never |

Each measurement is a request from clk_ref and a done with its counts back, through two-flop
synchronisers. A ck200 activity monitor on clk_ref ends training in FAIL with CLOCK_LOST when
ck200 stands still for 16 clk_ref cycles. Every deskew and trim code walks one step per clk_ref
cycle at most (finding C2), so no running clock loses more than one deskew step in a phase.

Training runs after CTRL.start:

1. RESET asks the sideband for data drivers idle, regulators up and the clock lanes running, and
   waits for ck200.
2. OFFSET searches each sampler's 6-bit trim on the idle 0 V line, by the majority of 64
   samples a trial. A search that ends at code 0 or 63 is OFFSET_RANGE and ends training in FAIL
   with the bit and sampler named.
3. DESKEW sends 1010 and sweeps the 32 codes at each of the eight (qsel', cd) settings, up at one
   and down at the next, with 64 samples a code. A sampler's flip is the number of codes that read
   what code 0 reads, where codes 0 and 31 read differently and the reading changes at most three
   times. A flip at qsel' is an eye centre at the other qsel. The setting kept has the most bits
   with both flips in codes 2 to 29, then the fewest coarse taps, then the median code nearest
   16, then I. Each bit walks to the mean of its two flips, and a bit without both flips in
   codes 1 to 30 there ends SKEW_RANGE.
4. ALIGN sends 0x00FF and locks each lane's rotation of 0 to 15 bits (finding S1).
5. VERIFY sends PRBS7 and counts 64 words a lane. A bit that does not lock or counts an error
   fails alone (LINK_FAIL). The slice fails only when no bit is left.
6. VERIFY then asks for the data pattern at the kept setting, and DONE follows once the sideband
   has answered.

Every TX mode (pattern, enables, qsel, cd) is on the TX die. train_seq publishes the mode it needs
and raises mode_req, the chiplet's sideband writes the TX die and answers mode_ready, and the
sequencer waits 32 clk_ref cycles (320 ns) before it counts a sample (findings S3 and M4). The
wait must cover about 16 ns at slow. A mode request times out after 4096 cycles with
MODE_TIMEOUT, and every state has its own time-out (STATE_TIMEOUT).

| address | register | fields |
| --- | --- | --- |
| 0x00 | CTRL | [0] start, [1] override (codes walk to the LANE_CODES values), [2] restart from DONE or FAIL |
| 0x04 | STATUS | [2:0] state (RESET 0 to FAIL 6), [4] done, [5] fail, [11:8] reason (1 OFFSET_RANGE, 2 SKEW_RANGE, 3 ALIGN, 4 VERIFY, 5 MODE_TIMEOUT, 6 CLOCK_LOST, 7 STATE_TIMEOUT), [19:16] bit, [20] sampler, [26:24] state at the failure |
| 0x08 | SETTING | [0] qsel, [2:1] cd of the mission, [12:8] bits held there |
| 0x0C | BIT_OK | [15:0] bits trained, aligned and verified |
| 0x10 | SKEW_RANGE | [15:0] |
| 0x14 | OFFSET_RANGE | [15:0] even sampler, [31:16] odd sampler |
| 0x18 | LINK_FAIL | [15:0] no lock in ALIGN, [31:16] errors in VERIFY |
| 0x40 + 4i | LANE_CODES | [4:0] deskew code, [13:8] even trim, [21:16] odd trim, [27:24] rotation; a write sets the override values |
| 0x80 + 4i | LANE_FLIPS | [4:0] even flip, [5] valid, [12:8] odd flip, [13] valid, [20:16] trained code |
| 0xC0 + 4i | LANE_ERRORS | [15:0] PRBS7 errors in VERIFY |

### Logic bench

The logic bench (`tb/logic_bench.py`, row logic_bench) runs the model's block simulations at
typical, then thirteen cocotb cases in Icarus, four at a time. In each case the bench plays both
dies around `slice_logic`. It drives ck200 at one of rx_clkdiv's four phases, stops and parks it
as the mode requires, and runs clk_ref 0.1 % slow at its own phase. Its sideband writes the TX
die. For every word the model of `model/decision.py` answers each of the 32 samplers from the
bits that tx_lane sent, at the setting, deskew code and trim code that the logic drives. It adds
3 mV rms of noise and 4.5 ps rms of jitter, per-bit skews within ±12.5 ps and sampler offsets of
7 mV sigma, drawn from named seeds. The model bench takes the simulated offsets instead (7.3 to
9.5 mV sigma). The lanes differ by 0 to 15 bits of latency, so a training
of all sixteen bits aligns all 16 rotations. Every decision drawn within 16 ns of a sideband
write is a coin toss. In every case the bench checks that no code moves by more than one step or twice within a
word clock (finding C2), and that no such word is counted (finding M4).

| case | what it asserts |
| --- | --- |
| normal_divider_phase_0 to _3 | DONE; the kept setting equals the one that the same rule keeps on the model's own flip codes; every bit within one code of the model's flip-based code; the difference to the model's best-margin code printed (finding R2); all 16 rotations; 32 random mission words a lane arrive as sent |
| best_setting_at_q | a common skew makes the model keep a setting at Q, and the logic keeps it (finding M2) |
| sampler_without_flip | one odd sampler half a UI from its partner: that bit SKEW_RANGE, the other fifteen trained and error-free (finding M3) |
| bits_prefer_two_settings | five bits half a UI late: the eleven's setting is kept and the five end SKEW_RANGE (finding M3) |
| offset_beyond_trim | an 80 mV offset: OFFSET_RANGE on that sampler, FAIL with the bit named |
| sideband_late | the sideband answers after 0 to 999 clk_ref cycles: training completes as in the normal case |
| sideband_silent | the sideband never answers: FAIL with MODE_TIMEOUT after 4096 cycles |
| mode_change_settling | mode_ready at the instant of the write: the first counted word comes at least 16 ns after every write (finding M4) |
| dead_lane | a pad that never leaves 0 V: that bit ends SKEW_RANGE or LINK_FAIL, the other fifteen train and carry their words |
| clock_stops_in_deskew | ck200 stops 2 µs into DESKEW: FAIL with CLOCK_LOST within 24 clk_ref cycles (finding C5) |

The bench prints `failures = N`, the number of failed cases. The reset test (`tb/reset_test.py`,
row logic_reset) drives every input of `slice_logic` to a known value in Icarus, pulses both
resets and prints the number of output ports with an X or Z bit. The logic's fault
(`tests/faults/deskew_cal-even-sampler-only.patch`) takes each bit's code from its even sampler
alone, which the normal cases catch.

In the whole sign-off run on d492e48 all thirteen cases passed, on the model of the typical
corner's blocks with bit_clkbuf and rx_sampler extracted. The reset test found no unknown output,
and the fault check caught the logic's fault. The cases took 344 CPU seconds in Icarus, after
620 CPU seconds of block runs. The run on 0ea1407 (schematic) gave the timing figures: a training
of sixteen bits reached DONE after about 52 µs of simulated time, most of it in DESKEW, the first
counted word came at least 370 ns after any sideband write, and with ck200 stopped, training
ended in FAIL with CLOCK_LOST 202 ns later.

## Layout

bit_clkbuf and rx_sampler are drawn from the kit's SG13_dev parameterised cells by
`layout/bit_clock.py` (`make layout`, KLayout in batch). It writes `build/layout/bit_clkbuf.gds`,
`rx_sampler.gds` and `bit_clock.gds`, the bit with bit_clkbuf between the two samplers, the odd one
mirrored below it, so that their clock wires leave bit_clkbuf alike. Every bench of
`signoff/slice.toml` simulates the two cells from their C-only extraction, and their schematics
carry no estimated wire loads.

Each cell is a stack of units. A unit is an NMOS row in a p+ guard ring on vss, a channel of
Metal3 tracks, and a PMOS row in an n-well with an n+ guard ring on vdd, mirrored so that gates and
drains face the channel. Every terminal reaches its net's track by one straight stub, Metal2 from
the NMOS row and Metal4 from the PMOS row, so stubs never cross. A net used in two units runs on a
Metal4 trunk at the cell's edge, and vss and vdd on Metal2 rails over the rings and Metal3 trunks
at the right edge. The MIM capacitors sit over the channels on Metal5 and TopMetal1.

- The sampler's input pair is interdigitated ABBAABBAAB and its latch pair ABBA, each between
  dummies. Its trim legs are mirrored about the middle of their rows, with the xa side's on the
  left, and xa and xb leave by opposite edges.
- Both CML pairs of bit_clkbuf are interdigitated ABBAABBA between dummies, with the tails split on
  both sides. The deskew loads of the p and m sides alternate along one row.
- Differential wires take the tracks on either side of a quiet one, twice as far apart as the
  others. Trunks of a pair have a free slot between them, and the bias lines pb and vm are kept
  clear of the code lines.

| cell | width (along the spine) | height | devices in the schematic | devices in the extraction |
| --- | --- | --- | --- | --- |
| bit_clkbuf | 61.8 µm | 86.1 µm | 70 | 128 |
| rx_sampler | 59.6 µm | 93.2 µm | 64 | 207 |
| bit (bit_clkbuf and two samplers) | 61.8 µm | 276.5 µm | | |

The extraction lists each finger and each dummy as a device of its own, which is what the lane
pays for in CPU time.

The bit fits the 62.5 µm tap pitch. `signoff/bit_clock.toml` (kind analog) runs the kit's KLayout
DRC deck, LVS by Magic and netgen, and the extraction, and holds the row bit_range (the range at
ck from code 0 to 31 of the drawn bit_clkbuf with its two drawn samplers, at least 100 ps) at every
corner. Its fault, `tests/faults/layout-sampler-pair-pattern.patch`, draws the sampler's input
pair from a mistyped pattern, and LVS refuses the sizes. The drawing met these rules and the
extracted circuit was re-centred on the way (`doc/notes/layout-drc-lvs.md`,
`doc/notes/bit_clock-extracted.md`, `doc/notes/rx_sampler-extracted-memory.md`). In the whole
sign-off run on d492e48 both cells were clean in DRC and matched in LVS, the extraction held
553.7 fF of wiring in bit_clkbuf and 572.1 fF in rx_sampler, and the fault was caught by LVS.

![The bit as drawn: rx_sampler, bit_clkbuf and the mirrored rx_sampler (layout/bit_clock.py)](doc/plots/layout_bit.png)

## Inputs

| input | requirement |
| --- | --- |
| TX clock into tx_clkgen | 1.6 GHz, complementary CMOS, duty 50 ± 0.8 %, because Q follows I by the clock's high time |
| reference current into each die's bias | 50 µA |
| supply | 1.2 V ± 5 %, -20 to 105 °C |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, as well as
ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at the typical, slow
and fast corners and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

| command | what it does |
| --- | --- |
| `bash .ci/run` | installs what the project uses, then runs `make check` |
| `make check` | runs the unit tests, draws the layout, runs `signoff run` whole on `signoff/bit_clock.toml` (the drawn cells) and on `signoff/slice.toml`, and prints `signoff/pending` |
| `make layout` | draws bit_clkbuf, rx_sampler and the bit into `build/layout/` |
| `make layout-plot` | draws the layout and renders the bit into `doc/plots/layout_bit.png` |
| `make lane` | runs the lane bench (block simulations, model, transistor lane) at the typical corner and draws its eye into `doc/plots/eye_typical.png` |
| `make model` | runs the model bench at typical and draws the training trace and the bathtub into `doc/plots/` |
| `make logic` | runs the logic bench (block simulations at typical, then every case in Icarus) and the reset test |
| `make review` | runs the block and design-review benches at every corner |
| `make crossed` | runs each block's shortest bench at the crossed corners of `signoff/crossed.toml`, outside CI |

Every target that runs the project's Python builds `.venv` first when it is missing.

## Layout of the tree

| folder | contents |
| --- | --- |
| `cells/` | one block a file; `cells/top/` holds the levels above (tx_lane, tx_clock, rx_bit, clock_front, clock_path, bit_clkbuf_front, bit_load, bit_clock_pins) |
| `benches/` | ngspice decks, the lane and model benches' entry script, its post-processing and the stimulus generator, which writes each lane run's stimulus into its folder |
| `model/` | the Python model and the decks of its block simulations |
| `rtl/` | the SystemVerilog logic, one part a file, with `slice_logic` as its top |
| `tb/` | the logic bench (cocotb on Icarus, around the model), the training run that the lane and model benches call, and the reset test |
| `layout/` | the drawing script of bit_clkbuf and rx_sampler |
| `signoff/` | `slice.toml`, the locked `slice.limits.toml`, `bit_clock.toml` for the drawn cells, `pending`, and `crossed.toml` for the crossed corners |
| `doc/` | design review table, crossed corners, CI time, design notes and plots |
| `tests/` | unit tests of the measurement code, the model and the logic's synthesis; `tests/faults/` holds the planted faults, `tests/cases/` the project's own test inputs |
| `tools/` | plot scripts and the CI time table |
