* Maedro sense-core trip bench: slow vout ramp through every threshold
.param vdd=1.2
.include ../spice/clock_gate.spice
.include ../spice/sense_core.spice

* ---------------------------------------------------------------------------
* Design trip points, 0.72 V times 100 over the tap's unit count
* ---------------------------------------------------------------------------
.param trip_hi_v  = '72/77'
.param trip_lo_v  = 0.9
.param trip_lo1_v = '72/83'
.param trip_lo2_v = '72/85'

* ---------------------------------------------------------------------------
* Surroundings
* ---------------------------------------------------------------------------
Vsup   sup    0   {vdd}
Rsup   sup    vin 0.1
XCIN   vin    0   cap_cmim w=816.5u l=816.5u
Vclk   clksrc 0   PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
Rclk   clksrc clk 200
Vref   refsrc 0   0.72
Rref   refsrc vref 1k
Ven    ensrc  0   PWL(0 0 5n 0 5.05n {vdd})
Ren    ensrc  en  200

* vout crosses each threshold at 0.4 mV/ns within 10 mV, rising and then
* falling, so that the decision latency and the taps' lag cancel in the mean
* of the two crossings. It jumps between the windows in 10 ns.
Vramp  rampsrc 0  PWL(0 0.83706 20n 0.83706 70n 0.85706 80n 0.85747 130n 0.87747
+                     140n 0.89000 190n 0.91000 200n 0.92506 250n 0.94506 300n 0.92506
+                     310n 0.91000 360n 0.89000 370n 0.87747 420n 0.85747 430n 0.85706
+                     480n 0.83706)
Rramp  rampsrc vout 0.1

XGATE  clk en clk_g vin 0 clock_gate
XCORE  vout vref clk_g en vin 0 hi lo lo1 lo2 sense_core

* next-stage loads: the P segment's buffer and wire on lo, a logic input on the rest
* A small cap_cmim would put its 55 mohm series resistor in a femtosecond time
* constant, which stops ngspice on a time step too small.
XLHI   hi  0  cparasitic c=10f
XLLO   lo  0  cparasitic c=15f
XLL1   lo1 0  cparasitic c=10f
XLL2   lo2 0  cparasitic c=10f

* The extracted core stopped on a time step too small 368 ns into the ramp at
* slow_cold with reltol = 1e-3, and ran through at 5e-4.
.option reltol=5e-4

.save v(vout) v(hi) v(lo) v(lo1) v(lo2)
.tran 250p 480n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran hi_up    find v(vout) when v(hi)='vdd/2'  rise=1 from=200n to=250n
.meas tran hi_down  find v(vout) when v(hi)='vdd/2'  fall=1 from=250n to=300n
.meas tran lo_up    find v(vout) when v(lo)='vdd/2'  fall=1 from=140n to=190n
.meas tran lo_down  find v(vout) when v(lo)='vdd/2'  rise=1 from=310n to=360n
.meas tran lo1_up   find v(vout) when v(lo1)='vdd/2' fall=1 from=80n  to=130n
.meas tran lo1_down find v(vout) when v(lo1)='vdd/2' rise=1 from=370n to=420n
.meas tran lo2_up   find v(vout) when v(lo2)='vdd/2' fall=1 from=20n  to=70n
.meas tran lo2_down find v(vout) when v(lo2)='vdd/2' rise=1 from=430n to=480n
.meas tran hi_error_mv  param='((hi_up + hi_down)/2 - trip_hi_v)*1e3'
.meas tran lo_error_mv  param='((lo_up + lo_down)/2 - trip_lo_v)*1e3'
.meas tran lo1_error_mv param='((lo1_up + lo1_down)/2 - trip_lo1_v)*1e3'
.meas tran lo2_error_mv param='((lo2_up + lo2_down)/2 - trip_lo2_v)*1e3'
.meas tran lo_hysteresis_mv param='(lo_down - lo_up)*1e3'

.end
