# Spine bench: far-tap duty read before it settled

The spine bench read duty_far from a single cycle of ck16, the first after 8 ns, and never
looked at ckb16. bit_clkbuf's AC-coupled conversion is still moving at that point. We ran the
spine deck to 24 ns at slow with a 5 ps step (schematic, the bit_clkbuf that still had three CML
stages and two output inverters) and measured every cycle at the far tap:

| ck16 rise (ns) | ck16 duty (%) | ckb16 rise (ns) | ckb16 duty (%) |
| --- | --- | --- | --- |
| 5.28 | 47.23 | 5.87 | 51.99 |
| 7.78 | 48.14 | 8.39 | 50.79 |
| 9.03 | 48.58 | 9.64 | 50.39 |
| 10.28 | 48.85 | 10.90 | 50.14 |
| 11.53 | 49.01 | 12.15 | 49.99 |
| 12.78 | 49.10 | 13.40 | 49.90 |
| 14.03 | 49.14 | 14.65 | 49.86 |
| 16.53 | 49.18 | 17.16 | 49.83 |
| 21.53 | 49.20 | 22.15 | 49.85 |

The duty settles with a time constant of about 2 ns, and the cycle the old bench read (9.03 ns)
was 0.6 % below its final value. Settled, ck16 and ckb16 differ by 0.65 %, so reading one of
them is not enough either.

## What we changed

- Every reading starts at the first pad crossing after 12.9 ns (13.2 ns at typical, 13.6 ns at
  slow), and the run ends at 25.4 ns.
- duty_ck_pct and duty_ckb_pct are each averaged over eight whole cycles (nine rising edges),
  and duty_pct is the one of the two farther from 50 %.
- duty_settle_pct gives the change from the mean of the first four cycles to that of the last
  four, for ck16 or ckb16, whichever is larger, so that each run shows whether its read was
  settled.
- Every tap's arrival is printed (tap_1_ps to tap_16_ps, from the RX pad crossing to the tap's
  differential crossing), beside dclk_tap1_ps, dclk_tap8_ps and dclk_tap16_ps to ck.

## Results

The spine bench on bit_clkbuf with two CML stages and the coupled inverters driving ck and ckb
directly (cells/bit_clkbuf.sp as of 19:55 UTC, whose netlist equals that of 19:11), schematic,
`signoff sim signoff/slice.toml spine --corner CORNER`:

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| duty_ck_pct | 50.98 | 51.33 | 50.11 |
| duty_ckb_pct | 50.35 | 50.75 | 51.11 |
| duty_pct | 50.98 | 51.33 | 51.11 |
| duty_settle_pct | 0.06 | 0.14 | 0.01 |
| spread_ps | 14.1 | 19.2 | 16.7 |
| dclk_tap1_ps | 211.9 | 274.0 | 166.2 |
| dclk_tap8_ps | 218.0 | 280.1 | 172.5 |
| dclk_tap16_ps | 225.3 | 287.2 | 179.9 |
| tap_1_ps | 60.3 | 65.2 | 54.5 |
| tap_16_ps | 71.2 | 75.1 | 66.4 |

This buffer's coupling settles more slowly than the first one (10 kohm with 150 fF and a larger
inverter). With readings from 10.6 ns, as first tried, duty_settle_pct was 0.29 at slow, which
is why the start moved to 12.9 ns. At slow the duty still moves by about 0.1 % over the read.
The run at fast stopped at its operating point on the cells of this pass, with tx_clkgen as of
19:50 and of 20:17 UTC. Gmin stepping, source stepping and the transient operating point all
failed, with the 1 Tohm shunt still in place.
The same deck and cells with tx_clkgen as it was before its reset synchroniser converge at once
with dynamic gmin stepping, so the fast column comes from that run (ngspice by hand on the
assembled deck), and only its TX clock generator differs from the other two columns. Note that
at DC every bit_clkbuf output sits at mid-supply (ck and ckb both 0.68 V at fast in an operating
point of sixteen buffers alone), because the coupled inverters are biased exactly at their trip
point and the keeper between ck and ckb is balanced. The samplers and rx_deser behind taps 1, 8
and 16 therefore start from an undefined clock.

The tap arrivals step by about 0.73 ps a tap at typical, 0.66 ps at slow and 0.79 ps at fast,
that is 11.6, 10.6 and 12.6 ps per mm.
