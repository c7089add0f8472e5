* ---------------------------------------------------------------------------
* maedro.spice               top level of the Maedro LDO macro
* ---------------------------------------------------------------------------
.include comparator.spice
.include ladder.spice
.include sense_core.spice
.include switch_cell.spice
.include power_stage.spice
.include clock_gate.spice

.subckt maedro vin vss vout vref clk en fdr_en

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
XGATE  clk en clk_g vin vss clock_gate
XSENSE vout vref clk_g en vin vss hi lo lo1 lo2 sense_core
XPOWER on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12
+      on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 lo en vin vout vss power_stage

* ---------------------------------------------------------------------------
* Controller, through d_cosim
* ---------------------------------------------------------------------------
* The bridges take a buffer's delay on the way in and a 20 fF output ramp on
* the way out, from the typical standard-cell Liberty. The d_cosim delay makes
* up the rest of the routed controller's clk to on[] delay of the slowest bit
* at the process's timing corner (make flow), keyed on vdd because the slow
* and fast corners run at 1.08 and 1.32 V. The library path must stay in
* simulation= with no vector parameter on the line, or ngspice lowers its
* case.
.param controller_delay_slow = 0.546n
.param controller_delay_typ  = 0.296n
.param controller_delay_fast = 0.131n
Abridge_in  [clk_g en fdr_en hi lo lo1 lo2]
+           [d_clk_g d_en d_fdr_en d_hi d_lo d_lo1 d_lo2] controller_in
Acontroller [d_clk_g d_en d_fdr_en d_hi d_lo d_lo1 d_lo2]
+           [d_on23 d_on22 d_on21 d_on20 d_on19 d_on18 d_on17 d_on16 d_on15 d_on14 d_on13 d_on12
+            d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0] controller_core
Abridge_out [d_on23 d_on22 d_on21 d_on20 d_on19 d_on18 d_on17 d_on16 d_on15 d_on14 d_on13 d_on12
+            d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0]
+           [on23 on22 on21 on20 on19 on18 on17 on16 on15 on14 on13 on12
+            on11 on10 on9 on8 on7 on6 on5 on4 on3 on2 on1 on0] controller_out
.param controller_delay = {vdd < 1.14 ? controller_delay_slow : (vdd > 1.26 ? controller_delay_fast : controller_delay_typ)}
.model controller_in   adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=149p fall_delay=142p
.model controller_core d_cosim    simulation="$ROOT/build/rtl/controller_cosim.so" delay={controller_delay}
.model controller_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd*0.5} t_rise=151p t_fall=116p

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCW1 lo  vss cparasitic c=10f                 $ lo runs to the controller and the P segment
XCW2 hi  vss cparasitic c=5f
XCW3 lo1 vss cparasitic c=5f
XCW4 lo2 vss cparasitic c=5f
XCW5 en  vss cparasitic c=20f                 $ en fans out to every switch cell
.ends maedro
