* Maedro load-step bench: 1 to 16 mA steps at their worst dwells, then without FDR
.param vdd=1.2
.include ../spice/maedro.spice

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
Vfdr   fdrsrc 0   PWL(0 {vdd} 619.9n {vdd} 620n 0)
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u

* ---------------------------------------------------------------------------
* Load in mA with 1 ns edges, cut below 0.3 V
* ---------------------------------------------------------------------------
* The loop model's sweep of the dwells puts the largest overshoot on a
* release 17.5 to 32.5 ns after a rise, while the code still stands above
* its equilibrium, and the largest undershoot on a rise 15 to 30 ns after a
* release, once hi has cut the code. Two dwells of each cover the corners.
*   60 / 80        rise, release after 20 ns
*   160 / 187.5    rise, release after 27.5 ns
*   260 / 360      settled rise and settled release
*   377.5          rise 17.5 ns after that release
*   460 / 487.5    release, rise after 27.5 ns
*   620 / 740      fdr_en low: settled release and settled rise, the first
*                  after 131.5 ns at 16 mA, twice the loop model's settle
Vprof  prof   0   PWL(0 1 60n 1 61n 16 80n 16 81n 1 160n 1 161n 16 187.5n 16 188.5n 1
+                     260n 1 261n 16 360n 16 361n 1 377.5n 1 378.5n 16 460n 16 461n 1
+                     487.5n 1 488.5n 16 620n 16 621n 1 740n 1 741n 16)
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)

* start precharged so that the run begins near regulation
.ic v(vout)=0.9
.save v(vout)
.tran 250p 860n

* ---------------------------------------------------------------------------
* Figures, from the 0.9 V target
* ---------------------------------------------------------------------------
.meas tran low_a      min v(vout) from=60n    to=80n
.meas tran high_a     max v(vout) from=80n    to=160n
.meas tran low_b      min v(vout) from=160n   to=187.5n
.meas tran high_b     max v(vout) from=187.5n to=260n
.meas tran low_c      min v(vout) from=260n   to=360n
.meas tran high_c     max v(vout) from=360n   to=377.5n
.meas tran low_d      min v(vout) from=377.5n to=460n
.meas tran high_e     max v(vout) from=460n   to=487.5n
.meas tran low_e      min v(vout) from=487.5n to=620n
.meas tran high_plain max v(vout) from=620n   to=740n
.meas tran low_plain  min v(vout) from=740n   to=860n
.meas tran undershoot_mv param='(0.9 - min(min(min(low_a, low_b), min(low_c, low_d)), low_e))*1e3'
.meas tran overshoot_mv  param='(max(max(high_a, high_b), max(high_c, high_e)) - 0.9)*1e3'
.meas tran undershoot_without_fdr_mv param='(0.9 - low_plain)*1e3'
.meas tran overshoot_without_fdr_mv  param='(high_plain - 0.9)*1e3'

.end
