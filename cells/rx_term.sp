.subckt rx_term pad vss
XRterm pad vss vss rppd w=20u l=3.564u b=0    $ 49.8 ohm typical, centred between 55.0 slow and 45.0 fast
.ends rx_term
