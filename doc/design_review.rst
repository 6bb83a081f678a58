Design review
=============

The plan was reviewed before design work started, by reading and arithmetic, against the
specification alone. Each finding below was fixed in the plan. The last column names the bench
or run that covers it and what that run gave. Figures are schematic figures from ``signoff sim``
runs of the named bench, at typical, slow and fast in that order, unless the row says otherwise.
A finding with no covering run yet says so, and its item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Deskew window misplaced: with D_clk(0) at 222.5 ps and 140 ps of range at fast, a near-tap
       bit with +20 ps of skew needs a code past 31, and at slow a far-tap bit needs one before 0.
     - blocks lane_errors and model_margin at fast
     - D_clk(0) measured to the sampler aperture, 200 ± 10 ps at typical and within ±30 ps over
       corners; range at least 200 ps at typical and 190 ps at fast.
     - ``spine`` prints the pad-to-ck delay at taps 1, 8 and 16 at code 0, and ``deskew`` the
       delay to the aperture at every code (range 218.6, 241.8 and 191.2 ps, whole sign-off run).
       D_clk(0) no longer has a target of its own; the coarse phase of M1 takes up its spread.
       The model run with every skew at its limit is not built.
   * - R2
     - Training on the vertical opening centres on the eye top, up to 75 ps from the timing
       centre, which costs 0.20 UI.
     - blocks model_margin
     - Train on data edges with the clock lane in quadrature, then switch to I; tx_clkgen has a
       matched I/Q mux.
     - ``tx_clocks`` prints the I-to-Q step error over eight reset phases: at most 0.67, 0.69 and
       0.25 ps against 312.5 ps (row ``tx_iq_reset``). The logic bench trains on data edges
       against the model of the typical corner and prints each bit's trained code against the
       code of the model's best margin: every bit within one code in the four normal cases and
       at Q (``logic``, whole sign-off run on 0ea1407, model). The model bench trains sixteen
       bits with seeded skews and simulated sampler offsets at every corner and holds the largest
       distance in the row ``trained_code_from_best``: 1, 1 and 1 code (``model``, whole
       sign-off run on a433b00, model).
   * - R3
     - Centring errors were charged once, but the margin is twice the smaller side.
     - risks model_margin
     - Budget rebuilt with 2δ and the noise-induced jitter.
     - ``tests/test_model.py``: 53 % duty costs 0.06 UI and a 15 ps centring error 0.048 UI on a
       synthetic eye, inputs in both orders.
   * - R4
     - rx_deser's load window cannot exist when the even and odd streams shift on opposite edges.
     - risks lane_errors
     - Odd stream retimed onto ck inside rx_deser; ck200 placed mid-period; at least 300 ps of
       setup and hold at codes 0 and 31.
     - ``deser_timing``: setup and hold at code 0 of 726/493, 730/477 and 723/508 ps, and at
       code 31 of 496/723, 500/707 and 493/739 ps, with no wrong word at any corner.
   * - R5
     - 30 pF flying caps droop 21 % over a UI, and the eye is worst at fast.
     - blocks eye_height at fast
     - 50 pF per phase, vs at 0.225 V at typical.
     - ``drv_droop``: droop 11.6, 9.1 and 14.2 %. The plan's 12 % is missed at fast, see
       ``tx_drv-droop`` in ``signoff/pending``. The eye_height row at fast comes from the lane.
   * - R6
     - A 6-bit trim cannot give both a 2 mV LSB and ±60 mV over temperature.
     - risks training at fast
     - Edge training needs no eye scan; trim range at least ±35 mV at the weakest corner and LSB
       at most 3 mV at the strongest.
     - ``sampler`` (no mismatch): trim ends -50/+68, -45/+58 and -66/+89 mV, LSB at
       mid-scale 2.1, 2.5 and 2.5 mV. Over the
       20-sample run the largest mid-scale step reached 3.8 mV at slow.
   * - R7
     - One switched-load RC stage cannot give the range with steps of 10 ps or less.
     - risks deskew_step
     - Two cascaded stages, MSBs thermometer-coded.
     - ``deskew`` at slow: largest step 9.2 ps, smallest 5.0 ps.
   * - R8
     - Lane codes trained on a model with random offsets leave a nominal sampler mistrimmed.
     - risks lane_errors
     - The lane's codes come from a model of that lane alone.
     - ``lane`` trains the logic on a model of the lane alone (no skew, the nominal sampler's
       offset) and prints the codes it applies: trim 32 and 32 at every corner, the sampler
       bench's nominal code, and deskew codes 11, 22 and 22 at tap 16 (``lane``, whole sign-off run
       on a433b00, schematic lane on codes trained on the model). Seeded draws serve the model bench alone.
   * - R9
     - At 2.0 Gb/s the eye centre falls at code 0.
     - blocks the stretch row lane_2g0
     - D_clk(0) of 200 ps serves both rates.
     - ``lane2g`` at typical makes the block runs at 2.0 Gb/s, trains the logic on the model of
       the lane at that rate and runs the lane on what it keeps. All sixteen bits train, at Q and
       tap 1 with codes 25 to 22; at I and tap 0 some flips fall at code 1. The lane on codes 22
       and 24 has 0 errors of 128 bits, with an eye of 127.2 mV and 0.912 UI (``lane2g``, whole sign-off
       run on a433b00, schematic lane on codes trained on the model, ``doc/notes/lane-2g0-timing.md``).
   * - R10
     - D_clk was defined up to the decision, but the sample is taken at the aperture.
     - blocks the phase plan
     - D_clk(0) is defined to the aperture.
     - ``deskew``: input crossing to aperture at codes 0 and 31 of 164/383, 222/464 and 117/308 ps
       (sign-off runs by ``signoff sim``). The old code-31 aperture at slow, 59 ps before ck, came
       from an unsettled first cycle of the old bench (``doc/notes/bit_clkbuf-aperture-table.md``).
   * - R11
     - CI time was undercounted.
     - risks the 30-minute aim
     - Lane at most 200 bits a corner, faults on short benches.
     - ``doc/ci_time.md`` records each bench's time from a whole run on this machine's 8 cores:
       104 to 140 CPU-minutes on the same code (4ffd312 and after), 206 CPU-minutes and
       29.7 minutes on 54c1bd6, with the coarse phase, 202.5 CPU-minutes, 28.7 minutes and
       25.7 minutes for the lane at fast on 7eca433, 183.7 CPU-minutes, 26.1 minutes and
       23.1 minutes on f546f70, and 195.2 CPU-minutes, 30.7 minutes and 25.7 minutes on
       8764c33, with cheaper benches on a machine whose unchanged block runs took 20 to 35 %
       longer. With the logic, 0ea1407 took 121.2 CPU-minutes, 18.4 minutes and 14.2 minutes
       for the lane at fast, on a machine whose pulse run took 75 CPU-seconds: 74.3, 11.3 and
       8.7 minutes at reference speed (46 s), within the budget. The circuit fault reruns
       ``deskew_decode``, an operating-point check of bit_clkbuf's decode, in seconds, and the
       logic's fault the logic bench. The 2-core run has not been made.

Second review
-------------

The second review worked concrete cases through the plan and the specification. Each case that
held for the plan is kept here with its status.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Status
     - Covered by
   * - S1
     - Word alignment on PRBS7 alone accepts every slip, because the self-synchronising checker
       sees valid PRBS7 at any rotation.
     - Built. ALIGN locks each lane's rotation on 0x00FF, which differs under all 16 rotations,
       then VERIFY counts PRBS7 errors.
     - ``logic``: the lanes differ by 0 to 15 bits of latency, so each normal case aligns all 16
       rotations, and 32 random mission words a lane arrive as sent (whole sign-off run on 0ea1407, model).
   * - S2
     - rx_deser's outputs change about 220 ps after q4 reaches it, which races an RTL clock tree
       on ck200 of up to 1.5 ns.
     - Built in the logic: rx_lane captures r0..r7 on the falling edge of ck200, and the logic
       bench moves r0..r7 220 ps after each rising edge. The constraints with rx_deser's simulated
       delays come with the flow.
     - ``logic``; the constraints are part of ``flow`` in ``signoff/pending``.
   * - S3
     - train_seq on the RX die has no handshake with the TX modes that the sideband writes.
     - Built. train_seq publishes the mode it needs with mode_req, waits for mode_ready with a
       time-out of 4096 clk_ref cycles, then 32 cycles before it counts a sample.
     - ``logic``: ``sideband_late`` (0 to 999 cycles at random) trains as the normal case, and
       ``sideband_silent`` ends in FAIL with MODE_TIMEOUT (whole sign-off run on 0ea1407, model).
   * - S4
     - duty_far is measured on a matched path at code 0, where mismatch duty error cannot show.
     - Fixed at typical. The project row ``duty_far_mismatch`` holds the far-tap duty over codes
       2 and 29 with three mismatch samples at typical. Runs by hand with three samples at slow and
       fast showed the duty low at slow, and bit_clkbuf's replica was retuned.
     - ``duty_mismatch``: worst of three samples 49.1 % at typical (whole sign-off run); at slow
       49.4 % without mismatch after the retune, against 47.2 % before it (seed 2).
   * - S5
     - The trained point depends on the duty of the 1.6 GHz clock, which was unspecified.
     - The input requirement is 50 ± 0.8 % duty at tx_clkgen. ``iq_spacing`` prints the I-to-Q
       step at 49.2, 50 and 50.8 % duty.
     - ``iq_spacing`` at typical: 315.4, 320.4 and 325.4 ps at 49.2, 50 and 50.8 % duty, so the
       duty moves the step by ±5 ps as planned, on top of the 8 ps offset of the divider.

Review of the first lane
------------------------

The first transistor lane was read as a whole: cell netlists, decks, measurement code, notes,
pending list and sign-off configuration. Each finding below names the repair and the run that
covers it. Figures are schematic, at typical, slow and fast in that order, from ``signoff sim``
runs of the named bench unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - L1
     - D_clk(0) about 360, 480 and 280 ps, so the eye centre needs a negative deskew delay at
       typical and slow, and training in Q mode finds no flip.
     - blocks training and model_margin
     - bit_clkbuf lost one CML stage and one inverter, its last CML stage swings 0.45 V, and
       spine_drv's switches shrank (``doc/notes/bit_clkbuf-clock-phase.md``).
     - The lane bench's model block runs print D_clk(0) at every tap: 232/237/243 ps at taps
       1/8/16 at typical, 312/316/321 at slow, 174/179/186 at fast. Fast met its floor;
       typical and slow missed after three recorded attempts. The coarse phase of M1 replaced
       the target (``doc/notes/dclk0-coarse-phase.md``), and every tap now centres in codes 2 to
       29 at every corner.
   * - L2
     - Neighbours launched ±50 mV against the victim's ±vs/2.
     - eye and model rows optimistic
     - Neighbours follow the victim's regulator as ±vs behind 50 Ω, with io_pad at their TX
       end and their own PRBS7 on the victim's UI grid (``doc/notes/lane-neighbours.md``).
     - ``lane`` prints aggressor_swing_mv: 141.3, 141.0 and 138.9 mV against the victim's 131.6,
       123.9 and 138.1 mV at the TX pads.
   * - L3
     - One deskew bus for all sixteen buffers.
     - blocks per-bit training
     - clock_path carries a code per bit; the lane runs taps 16 and 8 on their own codes.
     - ``lane`` prints code16 and code8: 9 and 10 at typical, 0 and 0 at slow, 20 and 21 at fast
       (the model's centring codes).
   * - L4
     - No idle 0 V data line with the clock running.
     - blocks offset calibration
     - tx_lane has a driver enable (den) apart from its regulator enable (ren); idle tx_drv keeps
       its flying caps charged and its regulator loaded (``doc/notes/tx_drv-idle-resume.md``).
     - ``idle``, rows ``idle_level`` and ``idle_resume``: pad 1 µV while idle, lowest of the
       first eight bits 100.5, 102.1 and 97.4 % of the settled swing.
   * - L5
     - The lane took 40 CPU-minutes a corner and CI 218.
     - risks every landing
     - Fourteen taps carry bit_clkbuf_front, now five transistors, shown equal to whole buffers
       within 0.05 ps and 0.0004 % (``doc/notes/spine-front-load.md``); the lane starts its
       drivers from idle and runs its deck three times side by side, on three parts of the PRBS7
       period; KLU in the large decks; the model's block runs go four at a time; the spine and
       duty_mismatch benches carry a bit's clock pins in place of whole bits; the sampler's row runs
       skip the characterisation that only the model reads; shorter settled reads in tx_clocks,
       idle, clk_rx and duty_mismatch (``doc/notes/lane-run-time.md``, four cuts).
     - ``doc/ci_time.md``: four whole runs of the same code (4ffd312 and three docs commits after
       it) took 103.8 to 139.8 CPU-minutes and 16.4 to 21.9 minutes on 8 cores, the lane bench at
       fast 15.7 to 20.9 minutes, as this machine's speed drifted. An earlier run on 7b00f20, beside
       other simulations, took 149 CPU-minutes.
   * - L6
     - Deskew range and steps read at ck's crossing, not at the aperture.
     - risks deskew_range and deskew_step
     - The deskew bench bisects the aperture at six codes and reads range and steps from the
       table to the aperture (``doc/notes/bit_clkbuf-aperture-table.md``). The old code-31
       aperture at slow came from an unsettled first cycle of the old bench.
     - ``deskew``: range 218.6, 241.8 and 191.2 ps; steps 6.42 to 7.97, 6.68 to 9.53 and 4.70
       to 6.96 ps.
   * - L7
     - Spine duty from one cycle, ck only, code 0 only.
     - risks duty_far
     - The spine bench reads eight settled cycles of ck and ckb; the deskew bench reads them at
       every code from 2 to 29 (row ``deskew_duty``).
     - ``spine``: duty 50.76, 51.18 and 50.72 %. ``deskew``: worst 50.86, 51.41 and 51.06 %, each
       at code 24.
   * - L8
     - A 1 Tohm rshunt hid a missing operating point at fast.
     - risks start-up at fast
     - No node without a DC path was found in the flattened fast deck. The operating point
       failed at the balanced trip points of the old converter; the spine deck now runs
       without rshunt.
     - ``spine`` at fast without rshunt: spread 16.65 ps, duty 50.72 %. spine_front has dropped
       its rshunt too, which made every stepping method fail at fast once the clock lanes
       started idle.
   * - L9
     - tx_clkgen reset released in ck's high phase could start I, Q, c4 or c8 wrongly.
     - risks training
     - A two-flop synchroniser releases reset on a falling edge of ck, and each latch half's
       keeper takes the other half's output (``doc/notes/tx_clkgen-reset-release.md``).
     - ``tx_clocks``, rows ``tx_reset_order``, ``tx_iq_reset`` and ``tx_first_phase``: no order
       error over eight release phases, I-to-Q error at most 0.67, 0.69 and 0.25 ps.
   * - L10
     - Energy 10.6 pJ/bit against the stretch 6.
     - stretch row
     - Not repaired in this round.
     - ``lane`` at typical: 10.9 pJ/bit (``energy`` in ``signoff/pending``).
   * - L11
     - The sampler is an integrating pre-amplifier and a latch, not a single-stage StrongARM.
     - deviation
     - Stated in the README, and to be stated in the datasheet.
     - The README says what the sampler is and why. The datasheet is not written yet
       (``datasheet`` in ``signoff/pending``).
   * - L12
     - ``make lane`` failed on a fresh clone.
     - usability
     - The Makefile builds ``.venv`` on first use.
     - ``make lane`` in a fresh clone with an empty HOME (commit da13661) built ``.venv`` and ran
       the lane bench at typical; its plot step then failed on a stale import in
       ``tools/plot_eye.py``, which was mended, and the eye plot was drawn from that run.

The model's agreement with the transistor lane is held by ``model_height`` and ``model_width``.
In the whole sign-off run the model's eye height was within 0.7, 1.5 and 0.2 % of the lane's and
its width within 0.7, 1.1 and 1.4 % (lane bench, schematic, typical, slow and fast).

Review of the model and corners
-------------------------------

The landed model, the repaired clock path and the crossed corners were read as a whole, with the
coarse phase proposed for the forwarded clock. Figures are schematic, at typical, slow and fast in
that order, from ``signoff sim`` runs of the named bench unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - M1
     - D_clk(0) is UI/2 at slow, so every tap's centring code falls below code 0 there and no
       fine deskew can also cover its 147 ps spread over corners.
     - blocks training at slow, model_margin and lane_2g0
     - tx_clkgen puts cf through the I/Q mux and a coarse delay of three taps (d = 112.5 ps at
       typical), ci through a copy held at I and tap 0 (``doc/notes/tx_clkgen-coarse-taps.md``).
       The target on D_clk(0) itself is dropped (``doc/notes/dclk0-coarse-phase.md``).
     - ``lane`` prints the chosen setting, every tap's code and the row
       ``taps_outside_codes_2_29``: setting I/0 at every corner, codes 13 to 11, 3 to 2 and 24 to 22, no tap outside (whole sign-off run on 7eca433). The lane samples within 6.5 ps of its own eye centre at every corner, since the model takes the tap-to-ck delay from buffers on the spine (``doc/notes/lane-slow-centring.md``); at slow the taps sit at the bottom of the trainable window. The logic, trained on the
       model of the lane, keeps Q and tap 1 at slow, with codes 22 and 23 at taps 16 and 8, and
       the model bench trains all sixteen seeded bits at every corner (whole sign-off run on a433b00).
   * - M2
     - A coarse search in Q alone reaches four phases whose largest gap is UI − 3d, so at
       2.0 Gb/s no setting holds every tap.
     - blocks the coarse phase
     - The choice ranges over both qsel states at each coarse tap, eight phases in all.
     - ``tests/test_coarse.py`` (the choice over the eight settings, ties in both orders);
       ``lane`` at typical prints the 2.0 Gb/s choice: I and tap 0, codes 4 to 3, no tap outside (the middle of the slot stands in for the eye centre). ``logic``,
       case ``best_setting_at_q``: with every bit 50 ps late the model's flips keep Q and tap 2,
       and so does the logic (whole sign-off run on 0ea1407, model).
   * - M3
     - A rule that every bit must hold leaves no setting when one sampler never flips.
     - breaks the per-bit failure
     - Keep the setting with the most taps in codes 2 to 29, then the fewest coarse taps, then
       the median code nearest 16; only the taps outside fail.
     - ``tests/test_coarse.py``: a table where no setting holds every tap, and each tie-break
       in both orders. ``logic``: with one odd sampler half a UI from its partner that bit alone
       ends SKEW_RANGE, and with five bits half a UI late the eleven's setting is kept and the
       five end SKEW_RANGE; the others train and carry their words (cases
       ``sampler_without_flip`` and ``bits_prefer_two_settings``, whole sign-off run on 0ea1407, model). A dead
       lane can still sway the choice through crosstalk (``logic-dead-lane-setting`` in
       ``signoff/pending``).
   * - M4
     - A change of qsel or cd reaches the static mux at once and gives cf a runt of 0 to
       312 ps, which can move the RX word clock by 1.25 ns.
     - breaks training on silicon
     - qsel and cd are synchronised on Q's fall, and a change parks cf low for one cycle with
       the mux and the line both quiet (``doc/notes/tx_clkgen-park-timing.md``).
     - ``tx_clocks``, row ``tx_change_phase``: 80 changes at eight phases of ck, shortest cf phase
       620.8, 612.5 and 622.2 ps, 80 parks of 80. ``mode_change``, rows ``mode_change_ck_phase`` and ``mode_change_q4_order``:
       q4 keeps its order at every corner, but tap 8's shortest phase is 492.6, 417.0 and 529.2 ps against
       560 ps, because bit_clkbuf's coupled nodes drift while the clock is parked
       (``doc/notes/mode_change-park-drift.md``, ``doc/notes/bit_clkbuf-park-hold.md``, four attempts; pending).
       ``logic``: every decision within 16 ns of a sideband write is a coin toss, and no case
       counts one; the first counted word came at least 370 ns after a write, with mode_ready
       at the instant of the write in ``mode_change_settling`` (whole sign-off run on 0ea1407, model).
   * - M5
     - The model's decks drive cf from ideal sources and the lane ties qsel low, so no coarse
       setting is simulated and the slow rows are read at a setting the slice would not use.
     - figures untrue at slow
     - The model takes cf's delay at each setting from a tx_clkgen block run at its corner and
       chooses the setting; lane, spine and duty_mismatch take qsel and cd as parameters.
     - ``lane`` runs at the setting that the logic keeps on the model of the lane: I/0, Q/1 and
       I/0, sampling -0.7/1.5, -6.0/-3.8 and 2.6/4.3 ps from its own eye centre (whole sign-off
       run on a433b00, schematic). Before the logic, ``lane`` printed qsel, cd, cf's delay at each setting and each sampler's instant against
       the centre of its own eye: cf at I and tap 0 leads ci by 7.8, 10.9 and 6.3 ps (tx_clocks), and the lane samples -0.6/1.4, 3.4/6.5 and 1.9/3.6 ps from its eye centre (even/odd, whole sign-off run on 7eca433). The model's tap-to-ck delay comes from whole buffers on the spine at codes 0, 10, 20 and 31 (``doc/notes/lane-slow-centring.md``).
   * - M6
     - Each coarse tap is CMOS delay on the TX supply, about 0.19 % per mV at slow.
     - budget
     - The choice prefers the fewest taps, and the drift budget counts what is left.
     - ``tx_clocks`` prints each tap's delay change over ±30 mV of supply: 15.2, 33.6 and 49.5 ps for taps 1, 2 and 3 at slow (0.15 to 0.17 % per mV), 8.8, 20.0 and 30.2 ps at typical. The choice keeps no tap at any corner in the run on 7eca433 (one at slow before the model took the tap-to-ck delay in place). The model's drift figure (±10 ps) does not yet add the TX supply's share.
   * - M7
     - The largest deskew step is 15.1 ps with slow devices at -20 °C, and the far tap swings
       260 mV with fast devices at 1.14 V and 105 °C.
     - deskew_step inside the range; spine swing
     - Segment 3 of the deskew split between stage A and stage B
       (``doc/notes/bit_clkbuf-carry-cold.md``); clk_rx's pair well on vdd with a wider pair and
       lower loads, spine_drv's switches at 200 µm (``doc/notes/spine_drv-steering-hot.md``).
     - Rows ``deskew_step_cold`` and ``spine_swing_hot_low``: 9.78 ps and 307.1 mV (whole sign-off run on 54c1bd6), against 15.06 ps and 260.4 mV before the mends. The deskew range fell to 206.3, 224.4 and 177.2 ps, and the window from code 2 to 29 at fast to 153.9 ps against the plan's 165.

Review of the coarse phase as built
-----------------------------------

The landed coarse phase was read with the training logic and the trained slice in mind.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With ±12.5 ps of skew the slow corner needs a coarse tap, whose supply sensitivity the
       ±10 ps drift check does not count.
     - budget of model_margin at slow
     - The drift check adds half of the kept setting's tap change over ±30 mV.
     - ``model`` reads tx_clkgen at ±30 mV of TX supply and moves the trained point by 10 ps
       plus half of the kept setting's tap change: ±10, ±18.5 and ±10 ps (Q and tap 1 kept at
       slow, tap change 17.1 ps). The margin with the drift is 0.749, 0.690 and 0.766 UI (whole sign-off
       run on a433b00, model).
   * - C2
     - A deskew code that jumps on a running clock shortens the phase under way by the delay
       between the two codes, and tap 8 clocks rx_clkdiv.
     - risks ck200 and word order during training
     - Every deskew and trim code walks one step per clk_ref cycle. The sweep runs up at one
       setting and down at the next, and each bit walks to its kept code.
     - ``logic``: every code output watched in every case, no move of more than one step and
       none within a word clock of the last (whole sign-off run on 0ea1407, model).
   * - C3
     - mode_change does not test the longest park, from I and tap 0 to Q and tap 3.
     - row mode_change_ck_phase reads a milder case
     - The second change goes from I and tap 0 to Q and tap 3.
     - ``mode_change`` at typical, slow and fast on branch commit 22ce166 (schematic): qsel, cd0
       and cd1 switch at the same instant and park the pad for 2527.9, 2679.3 and 2435.7 ps.
       Tap 8's shortest phase is 483.0, 400.9 and 518.0 ps against 560 ps, still missed and
       pending, and q4 keeps its order at every corner
       (``doc/notes/mode_change-longest-park.md``).
   * - C4
     - tx_clocks reads each setting on the first cf edge after the park, about 8 ps late at slow.
     - figures untrue at slow
     - Read each setting one period later and print the first edge's lateness.
     - ``tx_clocks`` at typical, slow and fast on branch commit 22ce166 (schematic): the coarse
       tap is 112.5, 162.1 and 80.8 ps, the settled I-to-Q step 308.9 to 311.4 ps at taps 0 to 3,
       and the first edge after a park is late by 0.5, 7.2 and -0.6 ps. Every tx_clocks row is
       met (``doc/notes/tx_clkgen-first-edge-after-park.md``).
   * - C5
     - A stopped forwarded clock stops a sequencer clocked by ck200, so its time-outs never end.
     - breaks the training time-outs
     - train_seq and regs run on clk_ref; sample counts stay on ck200 behind a request and done
       handshake; a ck200 activity monitor on clk_ref ends training with CLOCK_LOST.
     - ``logic``, case ``clock_stops_in_deskew``: FAIL with CLOCK_LOST 202 ns after ck200
       stopped, in DESKEW (whole sign-off run on 0ea1407, model).

Review of the drawn bit
-----------------------

bit_clkbuf and rx_sampler were drawn (``layout/bit_clock.py``), and every bench of the slice now
simulates their C-only extraction. The extracted circuits were worked through the deskew, sampler
and spine benches at the three corners before the drawing was kept. Each finding below names the
repair and the run that covers it. Figures are from the extracted layout, at typical, slow and
fast in that order, from the whole sign-off run on d492e48 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With 55 fF of wire on xa and xb, the sampler's 1.2 um reset devices left them 53 mV apart at
       the start of integration, so each decision followed the last one and the deskew bench's
       aperture search found no flip.
     - blocks sampler_offset and every deskew row
     - Reset devices of 2.4 um: xa and xb start within 3 mV of each other.
     - ``sampler``: worst residual offset 0.78, 0.78 and 1.09 mV over 20 samples (row
       ``sampler_offset``, extracted).
   * - D2
     - A code line's edge coupled into pb or vm, whose bias settles over nanoseconds, so the
       deskew sweep read steps alternating between about 9 and 4 ps and one code non-monotonic.
     - blocks deskew_step and deskew_monotonic
     - pb keeps two free trunk slots from the code lines and vm takes the other edge of the cell.
     - ``deskew``: largest step 7.02, 7.58 and 6.54 ps, smallest 2.35, 2.50 and 1.49 ps (extracted).
   * - D3
     - At slow, ck swung only from 0.11 to 0.93 V, with xp swinging 220 mV around vm.
     - blocks every row at slow
     - Stage B's pair 12 um, coupling capacitors 13 by 13 um, output inverters 9 and 18 um.
     - ``deskew``: range 176.0, 176.5 and 160.5 ps (extracted); ``bit_range`` (drawn configuration):
       161.8, 155.5 and 151.0 ps.
   * - D4
     - The drawn cp and cm moved ck's duty to 54 to 58 % at slow.
     - blocks deskew_duty
     - Replica inverter's PMOS 5.5 um (5.3 um moved the aperture at code 31 at slow 36 ps past
       code 24 and the largest step to 10.5 ps).
     - ``deskew``: worst duty over codes 2 to 29 48.93, 47.12 and 49.50 % (extracted); ``spine``: duty at the
       far tap 49.20, 48.04 and 49.58 % (extracted).
   * - D5
     - The drawn sampler's clock pins load ck three times as much as bit_load's 14 fF, so the taps
       with bit_load read ck 15 ps early and clock_spread 28.7 ps at typical.
     - misreads clock_spread
     - bit_load takes 31 fF a phase.
     - ``spine``: clock_spread 14.7, 23.3 and 18.1 ps (extracted).
   * - D6
     - The drawn sampler's q settled about 0.9 ns after its clock edge at slow, after the sampler
       bench read it.
     - blocks sampler_offset at slow
     - SR latch devices doubled; the sampler bench reads q at 1.0 ns and the deskew bench 250 ps
       after ck falls, both while the SR latch holds it.
     - ``sampler`` and ``deskew`` as above; ``lane``: 0 errors in 128 bits, eye 133.4 mV and 0.928 UI at
       typical and 129.6 mV and 0.933 UI at fast (extracted); at slow the lane stops after
       training (D9).
   * - D7
     - At slow the drawn sampler's ckb inverter (1.5 and 1 um) drove 20 fF of wire, so xa and xb
       were still 0.36 V up 280 ps into reset, and the next decision's threshold moved 22 mV
       towards the last one. The decision-time run of the sampler bench never saw q fall.
     - breaks the model's sampler block at slow, and a trimmed sampler's offset in use
     - ckb inverter 3 um (two fingers) over 1.5 um: the memory is 2.8 mV in the same scratch run
       (``doc/notes/rx_sampler-extracted-memory.md``).
     - ``model``, sampler block: decision time for 5 mV 383.1, 491.6 and 268.9 ps (extracted).
   * - D8
     - With the extracted samplers, one of the lane's three parts at typical found no operating
       point, because the stopped forwarded clock leaves one sampler's latch in evaluation with
       no input.
     - stops the lane
     - A nodeset on both samplers' latch and SR-latch outputs in the lane deck.
     - ``lane`` and ``lane2g``: every part runs at every corner (extracted).
   * - D9
     - At slow the drawn bit_clkbuf's window from code 2 to 29 is 158.5 ps, against about 150 ps
       between the coarse settings (Q follows I by about two taps there) plus 30 to 55 ps between
       a bit's two flips, so the flips of most bits fall at the edge of every setting's window.
     - breaks training at slow
     - Five recorded attempts on the sampler's clock inverter, the deskew loads and the replica
       (``doc/notes/lane-slow-extracted-window.md``) held at most 13 bits. The cells redrawn by
       hand (P2) widen the window to 186.6 ps at slow.
     - ``model`` at slow on the hand-drawn cells: 16 of 16 bits trained, margin 0.682 UI;
       ``lane`` at slow: 0 errors in 128 bits (whole sign-off run on 59e6114, extracted).

Review of the drawn bit and the trained slice
---------------------------------------------

The logic, the trained slice and the first drawing of the bit were read as a design review: the
RTL's rule and walks, the model bench, the layout script, both extracted netlists (wiring per net),
the pending list, the notes and the logs of a fresh-clone sign-off run. Figures are from the
extracted layout, at typical, slow and fast in that order, from the whole sign-off run on
59e6114 unless the row names another run. Findings P1 and P3 to P7 concern parts that are not
built yet, and their items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At slow the coarse tap (162 ps) is half the I-to-Q step, so the eight (qsel, cd) settings
       fall on four phases about 150 ps apart, and with the first drawing's 158.5 ps window no
       setting held every bit.
     - blocked every slow row of the lane and the model
     - A quadrature interpolator with sixteen phases a UI, not built yet. On the hand-drawn cells
       the window from code 2 to 29 is 186.6 ps at slow, and every bit trains at slow on the
       coarse taps.
     - ``model`` at slow: margin 0.682 UI, every bit trained at Q and tap 1; ``lane`` at slow: 0 errors in 128 bits, eye 135.4 mV and 0.909 UI. No interpolator run yet.
   * - P2
     - The first drawing was placed and wired by a general packer: every net on a Metal3 track
       across its unit and Metal4 trunks up the cell. It carried 60, 63 and 131 fF on the
       sampler's xa, xb and tail and about 50 fF on each of ap, am, cp and cm, and extracted as
       207 and 134 devices against 64 and 70.
     - degraded the slow window, the sampler and CI time
     - Both cells redrawn by hand, each by a script of its own that places every device and
       wire for its circuit (``doc/notes/rx_sampler-hand-drawn.md``,
       ``doc/notes/bit_clkbuf-hand-drawn.md``); budgets held by rows.
     - ``wiring`` in ``signoff/bit_clock.toml``: xa and xb 14.06 and 13.45 fF, tail 17.40 fF, oa and ob 9.75 and 9.73 fF, ap, am, cp and cm 10.9 to 12.9 fF; 93 and 100 extracted devices against 64 and 70; areas 1,972 and 2,480 um2. Decision for
       5 mV 195.9, 284.0 and 140.8 ps (sampler block of ``model``) against 157.1, 225.5 and
       114.2 ps on the schematic (sampler bench, characterise=1). D_clk(0) at tap 16 is 317, 420 and 255 ps (lane bench; 475 and 379 ps at typical and fast on the first drawing, 243, 324 and 186 ps on the schematic); deskew range 193.1, 213.1 and 168.0 ps; sampler offset sigma at code 32 17.3, 14.5 and 17.4 mV (``model``, 32 samples; 18.8, 16.1 and 18.3 mV on the first drawing).
   * - P3
     - With the forwarded clock stopped, bit_clkbuf's AC-coupled conversion holds ck and ckb near
       mid-supply, and after a start it settles with a long tail at slow.
     - undefined RX state in reset
     - A DC-coupled conversion, not built yet.
     - No covering run yet (pending ``bit_clkbuf-idle-state`` and ``bit_clkbuf-start-settling``).
   * - P4 to P7
     - The interpolator's step and half-UI limits, its current-mode edges, its upward-only walk and
       the RX clock path's share of the drift.
     - block the interpolator's rows and model_margin at slow
     - Limits and structure fixed in the plan; the interpolator is not built yet.
     - No covering run yet.
   * - P8
     - The CI budget was read at reference speed by scaling with the lane bench's pulse block run,
       which itself simulates the drawn sampler, so the recorded 112 CPU-minutes at reference
       speed was in fact about 260.
     - the CI budget claim was untrue
     - ``benches/speed_ref.sp``, a frozen chain of 200 kit inverters, now scales every CI time
       (``make speed-ref``).
     - ``doc/ci_time.md``: the whole run on 194362e took 198.3 CPU-minutes and 29.1 minutes raw, 176.6 and 25.9 at reference speed by the speed reference run just before it (34.8 CPU-seconds), but that deck read 29.2 to 35.0 CPU-seconds over the session, and by the 30.4 s before the run on 59e6114 the same run is 202 CPU-minutes, so ci-budget stays in ``signoff/pending``.
