.subckt tx_clock cf cfb den ren vbn padp padn vdd vss
* As in tx_lane, den idles the drivers with their flying caps charged and the pads at 0 V, and ren
* shuts the regulators, so the clock can leave idle at its running level.
Xregp vbn ren vsp vdd vss tx_vreg
Xdrvp vdd vss cf cfb den vsp padp vdd vss tx_drv
Xpadp padp vdd vss io_pad
Xregn vbn ren vsn vdd vss tx_vreg
Xdrvn vss vdd cf cfb den vsn padn vdd vss tx_drv
Xpadn padn vdd vss io_pad
.ends tx_clock
