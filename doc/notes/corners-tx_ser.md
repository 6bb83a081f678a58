# tx_ser: bench words out of step with the synchronised reset

## What was seen

The tx_ser bench (four words through tx_clkgen and tx_ser, read on de and do, schematic) gave
0 wrong bits of 32 at slow_cold with tx_clkgen as it was before its reset synchroniser. With
cells/tx_clkgen.sp as modified at 18:28 UTC it gave 18 wrong bits of 32 at fast_hot_low, and the
same 18 at typical (`signoff sim signoff/slice.toml tx_ser --corner typical`). The crossing is
therefore not what fails.

## Cause

The bench launches its words at fixed times, 0.4 ns after the c8 rising edges that the old
tx_clkgen gave (first one at 2.79 ns), and reads the bits from the sixth ci rising edge after
6.9 ns. tx_clkgen now releases its internal reset on the second falling edge of ck after rstb
rises, so every output starts one ci period later. A 4.5 ns run of the bench's own deck at
typical shows the shift:

| tx_clkgen | first ci rise, ns | first c8 rise, ns |
| --- | --- | --- |
| before the synchroniser | 1.40 | 2.76 |
| with the synchroniser | 2.51 | 4.00 |

The words now change 0.84 ns before a c8 edge instead of 0.4 ns after it, and the bit map is one
ci period off.

## Proposed mend

The bench, not the block, needs the change: move every data edge and the start of the ci edge
search 1.25 ns later, or better, find c8's first rising edge in the control block and place the
words and the bit map from it, so that a later change in tx_clkgen's start-up cannot shift them
again. tx_ser should then be run again at slow_cold and fast_hot_low. It holds no rppd or
cap_cmim, so the passive crossings add nothing for it.
