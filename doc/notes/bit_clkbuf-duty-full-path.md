# bit_clkbuf: duty low on the whole clock path

The replica that biases the CMOS conversion was first tuned against an ideal spine source, where
the far-tap duty came out at 50.2 % (typical) and 50.9 % (slow) at code 0. On the whole forwarded
clock path, from tx_clkgen through the package, clk_rx and the spine, the same buffer gave 48.6 %
at typical and 47.1 % at slow in the first whole sign-off run, and the duty-under-mismatch bench
gave 48.0 % at slow and code 29 without mismatch. The forwarded clock arrives with about 49.4 %
duty from tx_clkgen's cf, and the slow CML edges at the far tap push the conversion further low.
The row's floor is 47 %, so slow had no margin.

We widened the replica PMOS from 4.6 to 5.2 um, which raises the trip-point bias. The spine bench
at slow went from 47.5 to 48.6 % and at typical reads 49.2 %. The mismatch bench at slow (no
mismatch) went from 48.0 to 49.4 % at code 29 and from 48.9 to 49.8 % at code 2. The deskew
bench, driven by an ideal spine source, now reads about one point higher than before.
