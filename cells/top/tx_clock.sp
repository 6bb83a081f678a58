.subckt tx_clock cf cfb en vbn padp padn vdd vss
Xregp vbn en vsp vdd vss tx_vreg
Xdrvp vdd vss cf cfb en vsp padp vdd vss tx_drv
Xpadp padp vdd vss io_pad
Xregn vbn en vsn vdd vss tx_vreg
Xdrvn vss vdd cf cfb en vsn padn vdd vss tx_drv
Xpadn padn vdd vss io_pad
.ends tx_clock
