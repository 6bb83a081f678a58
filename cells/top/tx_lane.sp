.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ci cib c4 c4b c8 den ren vbn pad vdd vss
Xser d0 d1 d2 d3 d4 d5 d6 d7 ci cib c4 c4b c8 de do vdd vss tx_ser
Xreg vbn ren vs vdd vss tx_vreg
Xdrv de do ci cib den vs pad vdd vss tx_drv
Xpad pad vdd vss io_pad

* WIRE LOADS
Cde de vss 4f $ 40 um from serialiser to driver
Cdo do vss 4f
Cvs vs vss 10f $ regulator output strap
.ends tx_lane
