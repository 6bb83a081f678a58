# Lane: neighbour lines at full strength

The two lines beside the victim in the package trace stand for neighbouring data lanes. Each is a
bench source of +-vs behind 50 ohm with an io_pad at its TX end, where vs is the victim
regulator's output, so the neighbours launch what a tx_drv charged to the same vs would launch at
every corner.

The source switches on the victim's own drive switch gates. In each drive phase it sends the bit
that its pattern holds for that phase, scaled by the larger of that phase's two output switch
gates. The neighbours therefore keep the victim's UI grid at every corner, including the short
notch between phases. Each has its own PRBS (PRBS9 and PRBS11 with fixed seeds), generated with
the victim's words by benches/lane_words.py. The patterns change halfway through the other phase's
drive window, so a shift of the phases by up to a quarter UI over corners changes nothing.

## What failed

The first lane drove the neighbours with +-0.1 V behind 50 ohm from a fixed start time and had no
pad at their TX end. They launched +-50 mV against the victim's +-vs/2 (about +-112 mV at
typical), so crosstalk in every eye figure was about half its size.

## Result

The lane prints the launched swing of the weaker neighbour (`aggressor_swing_mv`) and of the
victim (`victim_swing_mv`) at the TX pads, as half the distance between the median high and low
levels after settling. At the pads the line's rising impedance above 1 GHz lifts both above vs/2.
The neighbours come out a little stronger than the victim because their source has no flying-cap
droop, which errs on the side of more crosstalk.
