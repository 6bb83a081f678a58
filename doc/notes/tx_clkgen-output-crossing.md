# tx_clkgen: ci and cib crossing low

The complementary outputs first crossed at 34 to 38 % of vdd and ci had 48.6 % duty. Three
causes were found:

- qn was made by an inverter after q, so every pair started one gate apart. The flop now has
  two slaves, one fed from mb and one from mf, and q and qn each leave through one gate.
- The wide output devices were single fingers (up to 28 um). With ng=1 the PMOS rose 35 ps
  slower than with 2 um fingers into the same 300 fF. Every splitter device now uses about
  2 um fingers.
- The flop's q rose about 20 ps sooner after the clock than it fell. The NOR pull-down, the
  NAND pull-up and the PMOS of the transfer gates were widened until both edges matched.

With these, ci crosses cib near 49 % of vdd at typical and the duty is close to 49.6 %.
