# bit_clkbuf and rx_sampler on their extraction

The first drawing of bit_clkbuf and rx_sampler passed DRC and LVS, but its C-only extraction
carried 40 to 60 fF of wire on each of ap, am, cp, cm, xa, xb, oa and ob, where the schematic had
1 to 2 fF. Every bench of the slice simulates the extraction, so the circuit and the drawing were
changed together until the deskew, sampler and spine benches ran again. Each step below was judged
by `signoff sim` of the deskew bench at slow (and where named, typical and fast), the sampler bench
and scratch transients of the extracted cells (extracted layout throughout).

## Long trunks next to each other

- The first drawing took ap, am, cp and cm through Metal4 trunks at the cell's edge, side by side.
  cp and cm had 15 fF between them and ap and am 6 fF, and cp carried 12 fF to pb against 0.8 fF on
  cm. At slow, codes 24 and above read up to 70 ps late and ck's duty fell to 37.6 %.
- Quiet static code lines between the trunks removed the pair coupling, but then the deskew sweep
  read steps that alternated between about 9 ps and 4 ps at fast (one code non-monotonic by 2.2 ps).
  A code line's edge coupled into pb, the bias of both CML tails, whose local diode and 100 fF settle
  over several nanoseconds: a scratch transient of a step from code 0 to 3 read the delay 9.7 ps
  over its final value on the first cycle and still 3.5 ps over on the third.
- vss shield trunks between the wires cured the coupling but raised ap and am to 67 and 70 fF, and
  the range at ck fell to 90 ps at slow.
- Fix: both CML pairs sit over stage A's loads, so ap and am never leave their unit; cp and cm
  leave with a free trunk slot beside each; pb keeps two free slots from the code lines, and vm,
  once its capacitor moved, takes the other edge. The step from code 0 to 3 then settles within
  0.5 ps on the first cycle.

## The sampler's reset

With 55 fF on xa and xb, the reset devices (1.2 um) left xa and xb 53 mV apart at the start of
integration at typical, the side that had won last still higher. The decision then followed the
previous bit: the deskew bench's aperture search read the same decision for +50 and -50 mV inputs
and found no flip. Fix: the reset devices are 2.4 um, and xa and xb start within 3 mV of each other
near 0.07 V.

## Duty and swing of ck

- The CML edges on the drawn cp and cm left ck's duty at 54 to 58 % at slow with the replica at
  wp 4.9 um. Scratch transients at slow put codes 2, 16 and 29 at 50.7 to 51.7 % with wp 5.5 um and
  48.2 to 49.3 % with 6.0 um. The replica now takes 5.5 um. After the changes below, 5.3 um
  centred the duty better (48.6 % at slow) but moved the aperture at code 31 at slow 36 ps past
  code 24, which the deskew bench spreads over seven codes as steps of 10.5 ps, so 5.5 um stayed.
- At slow, ck then swung only from 0.11 to 0.93 V on a 1.14 V supply, about 600 ps rise to rise,
  with xp swinging 220 mV around vm. Each of a wider stage B pair, larger coupling capacitors and
  larger output inverters helped a little; all three together gave 0.01 to 1.08 V. Stage B's pair
  is now 12 um (1.5 times), the coupling capacitors 13 by 13 um (about 250 fF) and the output
  inverters 9 and 18 um.

## The clock pins at the spine taps

bit_load stands for the clock pins of the bits that the spine bench does not draw in full. With
its old 14 fF a phase, the taps with bit_load read ck about 15 ps early against the three taps with
whole bits, and clock_spread read 28.7 ps at typical. The extracted sampler's pins draw the charge
of 50 fF on ck and 44 fF on ckb over an ideal 50 ps edge, but 47 fF read those taps 13 ps late
(clock_spread 26.4 ps), because that charge includes the pins' crowbar current. bit_load now takes
31 fF a phase, between the two.
