* ---------------------------------------------------------------------------
* power_stage.spice          24 unary switches and the P segment
* ---------------------------------------------------------------------------
.subckt power_stage on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12
+ on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 lo en vin vout vss

* integral part, one instance a switch
XS0  on0  en vin vout vss switch_cell
XS1  on1  en vin vout vss switch_cell
XS2  on2  en vin vout vss switch_cell
XS3  on3  en vin vout vss switch_cell
XS4  on4  en vin vout vss switch_cell
XS5  on5  en vin vout vss switch_cell
XS6  on6  en vin vout vss switch_cell
XS7  on7  en vin vout vss switch_cell
XS8  on8  en vin vout vss switch_cell
XS9  on9  en vin vout vss switch_cell
XS10 on10 en vin vout vss switch_cell
XS11 on11 en vin vout vss switch_cell
XS12 on12 en vin vout vss switch_cell
XS13 on13 en vin vout vss switch_cell
XS14 on14 en vin vout vss switch_cell
XS15 on15 en vin vout vss switch_cell
XS16 on16 en vin vout vss switch_cell
XS17 on17 en vin vout vss switch_cell
XS18 on18 en vin vout vss switch_cell
XS19 on19 en vin vout vss switch_cell
XS20 on20 en vin vout vss switch_cell
XS21 on21 en vin vout vss switch_cell
XS22 on22 en vin vout vss switch_cell
XS23 on23 en vin vout vss switch_cell

* proportional segment, driven from the lo latch through its own buffer
XBP1 lo_b lo   vin vin sg13_lv_pmos w=1u l=0.13u ng=1   $ the one gate on lo besides the controller input
XBP2 lo_b lo   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP3 lo_p lo_b vin vin sg13_lv_pmos w=4u l=0.13u ng=2   $ two switch inputs and their wires, about 30 fF
XBP4 lo_p lo_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP0 lo_p en vin vout vss switch_cell
XP1 lo_p en vin vout vss switch_cell
.ends power_stage
