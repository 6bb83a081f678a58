# Lane at slow: the drawn bit_clkbuf's window leaves gaps between the coarse settings

## What fails

With the drawn bit_clkbuf and samplers, training on the model of the lane at slow no longer
finds a setting that holds every bit. The lane bench stops before the transistor lane, because
bit 16 is left without a code, and the model bench reads a margin of 0 UI. The same runs at
typical and fast train all sixteen bits.

## Cause

At slow the coarse tap d is 162 ps (tx_clocks, schematic) and Q follows I by 312 ps, about 2d.
The eight settings therefore fall on four phases of the 625 ps UI, about 150 ps apart, and
training needs the window from code 2 to 29 to cover that spacing with both flips of a bit. The
two flips of a bit are 5 to 9 codes apart (30 to 55 ps), with the sign alternating from bit to
bit, so each setting covers only the window less that separation. The schematic bit_clkbuf had
224 ps of range at slow, and the drawn one has 172 to 176 ps, a window of 154 to 159 ps.

In the runs below the flips of every bit cluster at the top of one setting's window (codes 18 to
31 at I or Q and tap 3) or the bottom of another's (codes 1 to 9 at I and tap 0), and the rule
keeps the setting with the most bits, which leaves 5 to 13 of them.

## Attempts

Each row is `signoff sim signoff/slice.toml deskew` and `model` at slow on the extracted cells,
with the sampler's memory fix in (`rx_sampler-extracted-memory.md`).

| attempt | range, window 2 to 29 (ps) | worst duty (%) | kept setting | bits held |
| --- | --- | --- | --- | --- |
| 1. ckb inverter 4u / 2u | 172.5, 154.1 | 46.95 | Q, 0 | 11 |
| 2. ckb inverter 3u / 1.5u | 176.5, 158.5 | 47.12 | Q, 0 | 5 |
| 3. as 2, deskew loads 15 % wider | 198.4, 176.0 | 46.75 | Q, 3 | 13 |
| 4. as 3, replica PMOS 5.4 um | 195.3, 173.5 | 47.18 | Q, 3 | 11 |
| 5. as 3, replica PMOS 5.3 um | 188.4, 167.8 | 47.61 | Q, 3 | 7 |

Attempt 2 stays, because attempts 1 and 3 miss deskew_duty or deskew_monotonic at slow and none
of the others trains every bit. On attempt 2 the lane bench at slow ended with BIT_OK 0x2aaa.

## What is left

A window of about 200 ps at slow after the separation (about 230 ps of range) would close the
gaps, which the 10 ps step limit does not allow with 32 codes at the present step spread.
Smaller coarse taps, a finer I/Q interleave at slow or a deskew with more codes would each do it.
The rows of the lane and the model bench stay in signoff/pending until then.

## On the hand-drawn cells

With bit_clkbuf and rx_sampler redrawn by hand (doc/notes/bit_clkbuf-hand-drawn.md,
doc/notes/rx_sampler-hand-drawn.md), the window from code 2 to 29 at slow is 186.6 ps (deskew,
whole sign-off run on 59e6114, extracted). Training keeps Q and tap 1 at slow with all sixteen
bits, both on the lane bench's copies of the lane and on the model bench's bits with their skews
and offsets, and the lane at slow carries 128 bits without error.
