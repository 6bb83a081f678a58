# rx_sampler: trim legs on a low tail

With the tail current-limited, the tail node sits near 0.7 V. The shield devices that fed the trim
legs into xa and xb had their gates at vss, so they barely conducted, and the trim range fell to
about 1 mV.

We now connect the legs straight to xa and xb. The legs are in saturation while the pre-amp
integrates, so an on leg and an off leg add the same drain load, which was the reason for the
shields. The tail node no longer steps at the clock edge, so the gate capacitors that held the leg
gates against the tail kick are gone as well. The legs are 0.45 um long, which gives about 2.5 mV a
step at fast and keeps about -45 mV of range at slow.
