# bit_clkbuf: slow CMOS conversion

The first conversion stage was an inverter with a resistor from its output to its AC-coupled input, so that it would bias itself at its trip point. The Miller effect divided that 21 kohm by the inverter gain, which loaded the input and left the first inverter output swinging only 0.73 V. The edge crawled, and conversion took about 215 ps after the last CML stage at typical.

We now bias both coupled inputs through 10 kohm from a separate diode-connected replica inverter of the same ratio. No signal is fed back, so the input keeps its full coupled swing, and each side drives ck or ckb through one more inverter. Weak cross-coupled inverters between the two sides keep ck and ckb complementary.

The conversion is still the slowest part of the buffer (about 150 ps at code 0), because a 0.3 V swing around the trip point only drives a few hundred microamps into the first inverter load.
