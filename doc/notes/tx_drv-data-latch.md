# tx_drv: data latch in each phase

## What failed

The first netlist gated the switches directly with de and do. From a ck edge to the switch gates
the driver takes about 430 ps at typical (non-overlap NORs, enable, phase buffers, gate logic and
three driver stages), more at slow. A bit from tx_ser may change as soon as ci falls, so the new
de could reach the switches while the old bit was still being driven. A change in the middle of a
drive phase can turn on the ground switch of plate a before the ground switch of plate b opens,
which shorts the flying capacitor.

## Fix

Each phase now has its own latch on the data input. It is transparent while its drive phase is low
and closes on a copy of the drive phase delayed by two inverters, so the bit at the gate logic is
fixed for the whole drive window. The only requirement left on tx_ser is that its bit is valid when
the latch closes, about 0.45 ns after the rising ck edge of that phase. The clock lanes tie de and
do, so they pass the same latch and keep the same delay as the data lanes.
