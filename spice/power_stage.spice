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

* proportional segment, driven from the lo latch
XP0 lo en vin vout vss switch_cell
XP1 lo en vin vout vss switch_cell
.ends power_stage
