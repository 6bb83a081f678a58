# resolute-spine

resolute-spine is a ground-referenced die-to-die data slice for a networking chiplet, in IHP SG13G2
CMOS at 1.2 V. Sixteen single-ended data pins run at 1.6 Gb/s beside a forwarded 0.8 GHz clock pair
over a 25 mm organic package trace. Each pin is driven by a half-rate flying-capacitor driver that
swings ±100 mV around ground, so the line idles at 0 V and the supply current does not depend on the
data. On the receiving die the clock pair drives a distributed-loaded spine, on which sixteen per-bit
clock buffers with 5-bit deskew sit at the pitch that keeps the loaded line matched to its
termination. Each bit has two trimmed StrongARM samplers and a 2:8 deserialiser. Every block is a
hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors.

## Block diagram

    TX die                                           package (25 mm)           RX die
    d[7:0] @200M -> tx_ser 8:2 --de/do--> tx_drv --> io_pad == pkg_trace ==> io_pad + rx_term
                      ^ ci, c4, c8          ^ vs                                 |-> rx_sampler (ck)  --.
    ck1600 -> tx_clkgen              tx_vreg <- bias <- 50 uA                   |-> rx_sampler (ckb) --+-> rx_deser 2:8 -> r[7:0]
                |  cf (I or Q)                                                        ^ ck/ckb          ^ q4 (200 MHz)
                +-> tx_drv x2 (clkp, clkn) ==> io_pad == pkg_trace ==> clk_rx -> spine_drv -> spine (1 mm)
                                                                                        |-> bit_clkbuf x16 (5-bit deskew)
                                                                                        '-> rx_clkdiv /4 at tap 8

## Results

Figures are from the whole sign-off run (`bash .ci/run` in a fresh clone) on the schematic
netlists, with estimated wire loads and the kit's junction areas. No layout is extracted yet. The
spine figures at fast come from `signoff sim ... spine --corner fast` after its operating-point
fix. The lane carries PRBS7 for 115 ns, of which 136 bits are compared after 28 ns of settling.
That is a short run: it shows no low error rate, and ngspice adds no device noise in a transient.
The rows and their limits are the specification's.

| row | limit | typical | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| lane_errors (136 bits compared) | 0 | 0 | 0 | 0 | lane |
| eye_height at the sampler input | >= 70 mV | 133.1 | 135.3 | 128.0 | lane |
| eye_width at the sampler input | >= 0.55 UI | 0.918 | 0.901 | 0.926 | lane |
| clock_spread along the spine | <= 25 ps | 14.9 | 21.4 | 14.9 | spine |
| duty_far at the far tap | 47..53 % | 49.2 | 48.6 | 49.4 | spine |
| deskew_range | >= 100 ps | 226.4 | 235.9 | 203.2 | deskew |
| deskew_step, largest | <= 10 ps | 8.3 | 9.2 | 7.8 | deskew |
| deskew_monotonic, smallest step | >= 0 ps | 6.4 | 5.0 | 5.8 | deskew |
| sampler_offset after trim, worst of 20 mismatch samples | <= 10 mV | 1.03 | 2.20 | 1.32 | sampler |
| duty_far_mismatch (project row), worst of 3 samples at codes 2 and 29 | 47..53 % | 49.1 | | | duty_mismatch |
| energy (stretch, typical only), with 1/16 of the clock path | <= 6 pJ/bit | 10.6 | 9.1 | 12.5 | lane |

Every other row of the specification (model agreement, model margin, IBIS, the logic and its
flow) is not built yet and stands in `signoff/pending`, as do the plan figures that are missed:
D_clk(0) is about 360 ps at typical against 200 ± 10 ps, the I-to-Q step is 320 ps against
312.5 ± 5 ps, and the flying-cap droop is 14.2 % at fast against 12 %.

![Eye at the sampler input, typical corner, schematic](doc/plots/eye_typical.png)

![Package trace insertion loss, channel bench at typical](doc/plots/channel_loss.png)

## Inputs

| input | requirement |
| --- | --- |
| TX clock into tx_clkgen | 1.6 GHz, complementary CMOS, duty 50 ± 0.8 %, because Q follows I by the clock's high time |
| reference current into each die's bias | 50 µA |
| supply | 1.2 V ± 5 %, -20 to 105 °C |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, as well as
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at the typical, slow
and fast corners and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

| command | what it does |
| --- | --- |
| `bash .ci/run` | installs the Python packages into `.venv`, then runs `make check` |
| `make check` | regenerates the test inputs, runs the unit tests, runs `signoff run signoff/slice.toml` whole and prints `signoff/pending` |
| `make lane` | runs the lane at the typical corner and draws its eye into `doc/plots/eye_typical.png` |
| `make review` | runs the block and design-review benches at every corner |

## Layout of the tree

| folder | contents |
| --- | --- |
| `cells/` | one block a file; `cells/top/` holds the levels above (tx_lane, tx_clock, rx_bit, clock_path) |
| `benches/` | ngspice decks, the lane's post-processing and the stimulus generator |
| `signoff/` | `slice.toml`, the locked `slice.limits.toml`, and `pending` |
| `doc/` | design review table, design notes and plots |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds generated stimulus |
| `tools/` | plot scripts |
