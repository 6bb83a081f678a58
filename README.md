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
Drawn by hand and extracted, it decides 5 mV in 196 ps at typical and 284 ps at slow, with about
14 fF of wiring on each pre-amp node. The plan's 150 ps stays in `signoff/pending`.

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

Figures are from the whole sign-off run on commit 59e6114 (`bash .ci/run` in a fresh clone with an
empty HOME). The final run on 194362e, whose drawing is the same, gave every figure the same. bit_clkbuf and rx_sampler are simulated from the C-only extraction of their
hand drawing in every bench that uses them, and the other blocks from their schematics with the
kit's junction areas. A bench column that says extracted holds the drawn cells. Each row's limit
is the specification's, or the project's where the row is the project's own. Where a bench has
mismatch samples, the worst sample is given.

| row | limit | unit | typical | slow | fast | bench |
| --- | --- | --- | --- | --- | --- | --- |
| lane_errors | 0 | bits | 0 | 0 | 0 | lane, on codes trained on the model of the lane, extracted |
| lane_bits | >= 127 | bits | 128 | 128 | 128 | lane, extracted |
| eye_height | >= 70 | mV | 133.1 | 135.4 | 129.4 | lane, extracted |
| eye_width | >= 0.55 | UI | 0.930 | 0.909 | 0.930 | lane, extracted |
| model_height | <= 20 | % | 0.8 | 1.9 | 0.9 | lane (model against lane), extracted |
| model_width | <= 20 | % | 0.2 | 1.2 | 1.4 | lane (model against lane), extracted |
| taps_outside_codes_2_29 | 0 | taps | 0 | 0 | 0 | lane (model), extracted |
| clock_spread | <= 25 | ps | 13.2 | 17.1 | 14.6 | spine, extracted |
| duty_far | 47..53 | % | 50.27 | 49.46 | 49.81 | spine, extracted |
| deskew_range | >= 100 | ps | 193.1 | 213.1 | 168.0 | deskew, extracted |
| deskew_step | <= 10 | ps | 8.01 | 8.57 | 6.73 | deskew, extracted |
| deskew_monotonic | >= 0 | ps | 3.24 | 2.52 | 2.02 | deskew, extracted |
| deskew_decode | 0 | gates | 0 | 0 | 0 | deskew_decode, extracted |
| deskew_duty | 47..53 | % | 49.82 | 49.75 | 50.28 | deskew, extracted |
| sampler_offset | <= 10 | mV | 0.78 | 1.09 | 1.09 | sampler, worst of 20 samples, extracted |
| tx_reset_order | 0 | releases | 0 | 0 | 0 | tx_clocks |
| tx_iq_reset | <= 5 | ps | 1.83 | 3.20 | 1.56 | tx_clocks |
| tx_first_phase | >= 560 | ps | 628.2 | 629.4 | 626.5 | tx_clocks |
| tx_change_phase | >= 560 | ps | 617.7 | 612.7 | 621.7 | tx_clocks, 80 changes |
| tx_cf_duty | 49..51 | % | 50.48 | 50.62 | 50.28 | tx_clocks, second cycle after each park |
| idle_level | <= 5 | mV | 0.001 | 0.001 | 0.001 | idle |
| idle_resume | >= 90 | % | 100.5 | 102.3 | 98.9 | idle |
| mode_change_ck_phase | >= 560 | ps | 476.7, missed | 391.6, missed | 510.5, missed | mode_change, longest park, extracted, pending |
| mode_change_q4_order | 0 | edges | 0 | 0 | 0 | mode_change, extracted |
| duty_far_mismatch (3 samples at codes 2 and 29) | 47..53 | % | 48.06 | | | duty_mismatch, extracted |
| deskew_step_cold (slow devices at -20 °C) | <= 10 | ps | | 9.11 | | deskew, extracted |
| spine_swing_hot_low (fast devices at 1.14 V, 105 °C) | >= 300 | mV | | | 307.2 | clk_rx |
| logic_bench | 0 | checks | 0 | | | logic (13 cases around the model of the typical corner's extracted block runs) |
| logic_reset | 0 | outputs | 0 | | | reset (Icarus) |
| model_margin | >= 0.3 | UI | 0.696 | 0.682 | 0.769 | model (sixteen bits trained by the logic, model) |
| trained_code_from_best | <= 1 | codes | 2, missed | 1 | 1 | model (finding R2, model), pending |
| energy | <= 6 (stretch) | pJ/bit | 11.2 |  |  | lane, extracted |
| lane_2g0 | 0 (stretch) | bits | 0 of 128 | | | lane2g (2.0 Gb/s, codes trained at that rate), extracted |

bit_range, the row of `signoff/bit_clock.toml`, reads 180.0, 199.9 and 162.2 ps at typical, slow
and fast on the drawn bit_clkbuf with its two drawn samplers (same run, extracted layout), and
its other rows, the drawn cells' budgets, are in Layout.

Every row of the lane and the model bench is met at slow on the hand-drawn cells. The drawn
bit_clkbuf's window from code 2 to 29 is now 186.6 ps at slow against 158.5 ps on the first
drawing, and training keeps Q and tap 1 there with all sixteen bits (the lane bench's slice of
copies, and the model bench's bits with their skews and offsets). At typical the logic trains
nearly every bit of the model bench one code below the code of the model's best margin, and two
bits two codes below, so trained_code_from_best misses there while model_margin is met
(`doc/notes/rx_sampler-trim-range.md`). After the longest park of the forwarded clock, tap 8's
shortest clock phase is still short of 560 ps at every corner.

The lane carries PRBS7 from tx_ser through the flying-capacitor driver, the package trace with
two neighbours at full strength, the samplers and rx_deser, with the whole forwarded-clock path
in front of the victim's bit clock buffer. The deck runs three times side by side, 46, 41 and 41 ns,
on three parts of the PRBS7 period, and the runs compare 48, 40 and 40 bits after the pipeline has
filled. That is a short run: it shows no low error rate, and ngspice adds no device noise in a transient.

The lane2g bench runs the same entry at 2.0 Gb/s (`SLICE_RATE_GBPS=2.0`): the block runs, the
model, the training and the lane all take a 500 ps UI and a 1.0 GHz forwarded clock. At typical
the logic keeps Q and tap 1, and the lane on tap 16's code 10 and tap 8's code 11 carries 128 bits
without error, with an eye of 127.3 mV and 0.910 UI. The model's eye is within 1.4 % of it (same
run, extracted; `doc/notes/lane-2g0-timing.md` has the schematic runs).

The fault check caught all four planted faults: the decode slip of bit_clkbuf (deskew_decode),
tx_clkgen's Q splitter fed from I (model_margin), the logic's even-sampler slip (logic_bench) and,
in `signoff/bit_clock.toml`, the sampler pair's finger on the wrong drain (LVS).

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
(`doc/notes/tx_clkgen-first-edge-after-park.md`).

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| setting trained on the model of the lane, lane | Q, 2 | Q, 1 | I, 0 |
| trained codes at taps 16 and 8, lane | 11, 12 | 6, 7 | 10, 11 |
| setting by the centring-code rule, model | Q, 2 | Q, 1 | I, 0 |
| coarse tap d, tx_clocks (ps) | 112.5 | 162.1 | 80.8 |
| I-to-Q step at taps 0, 1, 2, 3, tx_clocks (ps) | 310.5, 310.6, 310.2, 310.3 | 309.6, 309.4, 309.3, 308.9 | 311.4, 311.1, 311.1, 311.1 |
| cf against ci at I and tap 0, tx_clocks (ps) | -7.8 | -10.9 | -6.3 |
| centring codes at the model's setting, taps 1 to 16 | 14 to 12 | 8 to 7 | 12 to 10 |
| D_clk(0) at taps 1, 8, 16 (ps) | 306, 311, 317 | 411, 415, 420 | 243, 248, 255 |
| lane sampling instant from its eye centre, even and odd (ps) | -4.1, -5.6 | -1.8, -3.8 | 3.8, 3.5 |
| tap delay change over ±30 mV of TX supply, taps 1 to 3, tx_clocks (ps) | 8.8, 20.0, 30.1 | 15.2, 33.6, 49.3 | 5.5, 12.1, 19.0 |
| longest park at the pad, I and tap 0 to Q and tap 3, mode_change (ps) | 2527.6 | 2679.4 | 2436.0 |

The hand-drawn bit_clkbuf and samplers add about 75 ps to D_clk(0) at typical against their
schematics, where the first drawing added about 240 ps. The lane runs at the setting and codes that the logic trains on a
model of that lane (see Model). The logic keeps the setting with the most bits whose two flips lie
in codes 2 to 29, then the fewest coarse taps, then the median code nearest 16. The model also
applies the same rule to its own centring codes, which gives the row taps_outside_codes_2_29. At
every corner the two rules keep the same setting, and the lane samples within 5.6 ps of its own
eye centre.
A change parks every RX clock too, and bit_clkbuf's AC-coupled
conversion drifts while the clock stands still, so after the longest park tap 8's clock gets one
phase shorter than the 560 ps that the mode_change bench holds it to (pending,
`doc/notes/bit_clkbuf-park-hold.md`).

![Eye at the sampler input, lane bench at typical, hand-drawn cells extracted (whole sign-off run on 59e6114)](doc/plots/eye_typical.png)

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
| margin_ui, row model_margin (UI) | 0.696 | 0.682 | 0.769 |
| margin at the trained point, early, late (UI) | 0.764, 0.696, 0.734 | 0.742, 0.682, 0.712 | 0.801, 0.769, 0.771 |
| kept setting | Q, 2 | Q, 1 | I, 0 |
| coarse-tap change over ±30 mV, drift applied (ps) | 22.7, ±21.3 | 17.1, ±18.5 | 0, ±10 |
| bits trained, mission words in error | 16, 0 | 16 (15 held), 0 | 16, 0 |
| sampler offset sigma and worst of 32 samples (mV) | 17.3, 43.0 | 14.5, 34.6 | 17.4, 45.2 |
| worst residual threshold after trim (mV) | 2.2 | 2.5 | 2.7 |
| largest trained code from the best-margin code, row trained_code_from_best | 2, pending | 1 | 1 |
| sampler decision for 5 mV, sampler block (ps) | 195.9 | 284.0 | 140.8 |

These figures come from the whole sign-off run on 59e6114 (model, on block runs with the
hand-drawn cells extracted). The margin is an estimate of the model. It assumes 4 ps rms of clock
jitter, 2 ps rms of data jitter and 3 mV rms of noise at the sampler input, and no drift other
than the one applied. The drawn sampler's trim reaches -50.4 to +55.1 mV at typical and covers the
widest sample. The plots come from the same run, drawn by `tools/plot_training.py` and
`tools/plot_bathtub.py` on its model folder.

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

In the whole sign-off run on 59e6114 all thirteen cases passed, on the model of the typical
corner's blocks with the hand-drawn bit_clkbuf and rx_sampler extracted. The reset test found no
unknown output, and the fault check caught the logic's fault. The cases took 316 CPU seconds in
Icarus, after 349 CPU seconds of block runs. The run on 0ea1407 (schematic) gave the timing figures: a training
of sixteen bits reached DONE after about 52 µs of simulated time, most of it in DESKEW, the first
counted word came at least 370 ns after any sideband write, and with ck200 stopped, training
ended in FAIL with CLOCK_LOST 202 ns later.

## Layout

bit_clkbuf and rx_sampler are drawn from the kit's SG13_dev parameterised cells, each by a short
script of its own (`layout/bit_clkbuf.py`, `layout/rx_sampler.py`) that places every device and
draws every wire at coordinates chosen for that circuit. `layout/draw.py` holds the few drawing
primitives that both share (a via stack, a pin with its label, a guard ring). `layout/bit_clock.py`
(`make layout`, KLayout in batch) writes both cells and the bit into `build/layout/`. The bit has
bit_clkbuf between the two samplers, the odd one mirrored below it, and straight Metal3 clock
wires of equal length from bit_clkbuf's ck and ckb pins, at the same x on its top and bottom
edges, to the samplers' ck pins. Every bench of `signoff/slice.toml` simulates the two cells from
their C-only extraction, and their schematics carry no estimated wire loads.

- rx_sampler: the latch tail and the cross pair (na nb nb na) sit on the axis of the NMOS row, and
  the input pair (A B B A) on the axis of the PMOS row above them, so xa, xb and the tail are
  short Metal1 and Metal2 wires between the two. The loads and restore devices stand beside the
  pair, each SR-latch device on the side of the latch node that drives it, and an eight-track
  channel between the rows gives each latch node an outer track. The trim legs form one row
  above the pair, xa's to the left and xb's to the right, with the selects and the code lines at
  the left edge.
- bit_clkbuf: the decode sits at the bottom left, with the code lines at the left edge. The
  deskew loads of stage A and stage B stand above it, p and m mirrored about each block, on
  Metal2 rails that are ap, am, cp and cm themselves. The two CML pairs, their tails, the local
  diode and its capacitor are at the top left, and the CMOS conversion under the two coupling
  capacitors on the right. No code line runs beside pb or vm.

Every finger and dummy extracts as a device of its own, so the tails and pairs take fewer, wider
fingers, the sampler's trim legs are units of 0.6 um for bits 2 to 5 (65 legs of 0.15 um would
extract as 65 devices; one device of the summed width per bit lost the mid-scale step, because a
narrow leg carries more current for its width), and no dummy is drawn.

`signoff/bit_clock.toml` (kind analog) runs the kit's KLayout DRC deck, LVS by Magic and netgen,
and the extraction. Its rows hold the drawn cells to their budgets, from the `wiring` bench, which
sums the extracted capacitors at each node, and from signoff's own area figure, and bit_range (the
range at ck from code 0 to 31 of the drawn bit_clkbuf with its two drawn samplers) at every corner.
Its fault, `tests/faults/layout-sampler-pair-pattern.patch`, draws one finger of the sampler's
input pair on the other side's drain, and LVS refuses it. The figures below are from the whole sign-off run on 59e6114
(extracted layout), against the first drawing's on d492e48.

| row or figure | limit | this drawing | first drawing |
| --- | --- | --- | --- |
| sampler_xa_xb_wiring: xa, xb | <= 15 fF each | 14.06, 13.45 | 59.6, 63.1 |
| sampler_tail_wiring: tail | <= 25 fF | 17.40 | 131.5 |
| sampler_latch_wiring: oa, ob | <= 10 fF each | 9.75, 9.73 | 28.2, 28.6 |
| clkbuf_clock_wiring: ap, am, cp, cm | <= 20 fF each | 11.1, 10.9, 12.0, 12.9 | 51.5, 53.5, 49.5, 53.4 |
| sampler_devices: extracted against 64 in the schematic | <= 1.5 times | 93 (1.45) | 207 (3.23) |
| clkbuf_devices: extracted against 70 in the schematic | <= 1.5 times | 100 (1.43) | 134 (1.91) |
| sampler_area | <= 2,500 um2 | 1,972 (56.2 by 35.1 um) | 5,556 |
| clkbuf_area | <= 2,500 um2 | 2,480 (62.0 by 40.0 um) | 5,321 |
| bit_range at typical, slow, fast | >= 100 ps | 180.0, 199.9, 162.2 | 161.8, 155.5, 151.0 |
| bit (bit_clkbuf and two samplers) | 62.5 um pitch | 62.0 by 114.2 um | 61.8 by 276.5 um |

signoff's own extraction figure puts 179.4 fF of wiring in all of rx_sampler and
200.7 fF in bit_clkbuf (pex, CELL.wiring_fF), against 572.1 and 553.7 fF in the first
drawing.

The drawing moves the circuit's figures back towards the schematic's. Each figure is given at
typical, slow and fast.

| figure | this drawing, extracted | first drawing, extracted (d492e48) | schematic |
| --- | --- | --- | --- |
| D_clk(0) at taps 1, 8 and 16, lane bench (ps) | 306, 311, 317; 411, 415, 420; 243, 248, 255 | 464, 469, 475 at typical and 367, 372, 379 at fast (slow stopped after training) | 232, 237, 243; 314, 318, 324; 174, 179, 186 |
| sampler decision for 5 mV (ps) | 195.9, 284.0, 140.8 | 383.1, 491.6, 268.9 | 157.1, 225.5, 114.2 |
| sampler offset sigma at trim code 32, 32 samples, model bench (mV) | 17.3, 14.5, 17.4 | 18.8, 16.1, 18.3 | 8.3 at typical (a433b00) |
| deskew range, code 0 to 31, deskew bench (ps) | 193.1, 213.1, 168.0 | 176.0, 176.5, 160.5 | 209.5, 237.8, 181.2 |
| deskew window, code 2 to 29, deskew bench (ps) | 168.5, 186.6, 145.8 | 153.5, 158.5, 139.6 | 181.7, 207.7, 156.8 |

The extracted columns come from the whole sign-off run on 59e6114 (the decision from the
model bench's sampler block). The schematic columns come from `--schematic` runs of the deskew
bench on 12f9ac3 and of the sampler bench on bfef824 (characterise=1), from the lane runs of
`doc/notes/model-lane-codes.md` for D_clk(0), and from the model bench on a433b00 for the offset
sigma. Part of the wider offset spread is in how the samples are drawn: a trim group written with
m takes one mismatch sample for all its legs, while the extraction samples every leg, and the
sampler bench's own 32 samples gave 15.4 mV on the schematic against 16.3 mV on the extraction,
both with 0.45 um legs (`doc/notes/rx_sampler-hand-drawn.md`). The trim reaches -50.4 to +55.1 mV at typical
with its legs 0.4 um long, and the widest of the model bench's samples there is 43.0 mV
(`doc/notes/rx_sampler-trim-range.md`). The decision for 5 mV is 24.7, 25.9 and 23.3 % over the
schematic's at typical, slow and fast, against the plan's 25 %, and the latch nodes and the SR
latch's outputs set it.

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
| `make speed-ref` | runs the frozen speed reference deck `benches/speed_ref.sp` and prints its CPU time, by which `doc/ci_time.md` scales CI times |

Every target that runs the project's Python builds `.venv` first when it is missing.

## Layout of the tree

| folder | contents |
| --- | --- |
| `cells/` | one block a file; `cells/top/` holds the levels above (tx_lane, tx_clock, rx_bit, clock_front, clock_path, bit_clkbuf_front, bit_load, bit_clock_pins) |
| `benches/` | ngspice decks, the lane and model benches' entry script, its post-processing and the stimulus generator, which writes each lane run's stimulus into its folder |
| `model/` | the Python model and the decks of its block simulations |
| `rtl/` | the SystemVerilog logic, one part a file, with `slice_logic` as its top |
| `tb/` | the logic bench (cocotb on Icarus, around the model), the training run that the lane and model benches call, and the reset test |
| `layout/` | the drawing scripts of bit_clkbuf and rx_sampler, one a cell, their shared primitives and the script that builds the bit |
| `signoff/` | `slice.toml`, the locked `slice.limits.toml`, `bit_clock.toml` for the drawn cells, `pending`, and `crossed.toml` for the crossed corners |
| `doc/` | design review table, crossed corners, CI time, design notes and plots |
| `tests/` | unit tests of the measurement code, the wiring bench, the model and the logic's synthesis; `tests/faults/` holds the planted faults, `tests/cases/` the project's own test inputs |
| `tools/` | plot scripts and the CI time table |
