# bit_clkbuf: ck duty cycle off centre

With the replica inverter drawn at the same 1:2 ratio as the signal inverters, ck came out at 52.0 % duty at code 0 and 54.4 % at code 31 (typical). The CML edges out of stage B are not mirror images at the trip point, because the NMOS gate loads lose some capacitance near the top of the swing, so the coupled waveform spends longer above its bias point than below it.

We narrowed the replica PMOS to 4.6 um against 3 um of NMOS, which lowers the bias point by a few tens of millivolts. Typical then gave about 50 % at code 0 and 51 % at code 31. The spread with code remains and grows at slow (50.7 % at code 0, 52.5 % at code 23 and 54.4 % at code 31), because there the gate loads sit closer to their threshold at the top of the swing.
