* ---------------------------------------------------------------------------
* switch_cell.spice          unit PMOS pass switch with its driver
* ---------------------------------------------------------------------------
.subckt switch_cell on en vin vout vss

* pass switch
XMSW vout gate vin vin sg13_lv_pmos w=18u l=0.13u ng=6  $ 1.0 mA at slow_hot, vin 1.08 V, vout 0.875 V

* driver
XMP1 gate on vin vin sg13_lv_pmos w=2u l=0.13u ng=1     $ turns the switch off in about 60 ps
XMN1 gate on mid vss sg13_lv_nmos w=2u l=0.13u ng=1     $ stacked pair, 2u each to match the pull-up
XMN2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=1      $ cuts the pull-down path in power-down

* power-down pull-up
XMPU gate en vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ holds the gate at vin while en is low

* wire loads
XCW1 gate vss cparasitic c=4f                            $ gate strap along the 18 um device
XCW2 on vss cparasitic c=6f                              $ control line from the controller edge
.ends switch_cell
