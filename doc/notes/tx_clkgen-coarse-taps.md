# tx_clkgen: coarse taps and where cf is gated

The coarse delay needs d = 100 ± 20 ps a tap at typical and cf duty within 50 ± 1 % at every setting. Two first choices missed the duty, both in scratch decks of tx_clkgen alone with the bench loads (schematic, typical, qsel at I).

## RC taps

Each tap was an rppd (w=0.5u, l=8u) into a cap_cmim of about 20 fF, read by a cross-coupled splitter, because an RC charged from the rails crosses vdd/2 at a time that barely moves with vdd. The taps came out at 231, 208 and 146 ps. The single-ended duty was 49.8 % at tap 0 (the gate output) and 53.2 % at tap 1. The later taps were not read cleanly, because the measurement window ran out.

The RC node ramps over about 300 ps, so a few tens of mV of trip-point offset in the receiving splitter move each crossing by tens of ps, and the cross-coupling adds hysteresis. The resistive load also stretched the gate's output tail. We dropped the resistors. Each tap is now two splitters with about 2 fF of cap_cmim on each node, at minimum length. The differential duty stays at 50.2 % through all three taps and d is about 110 ps.

## NAND and NOR gate on cf

The gate first sat after the I/Q mux as a NAND on the true side and a NOR on the complement. The two halves rise and fall through different stacks, so the pair's crossing moved by 0.7 % of duty at the gate and by another 0.75 % through the tap selector. cf came out at 52.8 % and ci, through the held copy, at 52.6 %.

cf is now parked by turning off both halves of the I/Q mux and clamping cfm low and cfbm high with small devices. The clock path has no gate of its own, and ci's copy carries the same clamps held off. With the tap selector's gates at 1u/4u (two in series), cf and ci are back at 50.2 % and 50.3 % (typical).
