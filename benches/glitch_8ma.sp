* Maedro short en-glitch bench: en low for a few ns at 8 mA, twice
.param vdd=1.2
.include ../spice/maedro.spice

* ---------------------------------------------------------------------------
* Surroundings
* ---------------------------------------------------------------------------
* The first glitch falls in a high phase of clk and rises in the next low
* phase, so the gate holds back one edge. The second rises within the low
* phase that follows its fall, so no edge is lost and only the controller
* and the ladder see it.
Vsup   sup    0   {vdd}
Rsup   sup    vin 0.1
XCIN   vin    0   cap_cmim w=816.5u l=816.5u
Vclk   clksrc 0   PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
Rclk   clksrc clk 200
Vref   refsrc 0   0.72
Rref   refsrc vref 1k
Ven    ensrc  0   PWL(0 0 5n 0 5.05n {vdd} 150.9n {vdd} 150.95n 0 154.2n 0 154.25n {vdd}
+                     251.1n {vdd} 251.15n 0 252.2n 0 252.25n {vdd})
Ren    ensrc  en  200
Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u
Bload  vout   0   I = 8e-3*min(max(v(vout)/0.3, 0), 1)

.ic v(vout)=0.9
.save v(vout)
.tran 250p 420n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran peak_8ma_v   max v(vout) from=150n to=420n
.meas tran mean_8ma     avg v(vout) from=340n to=420n
.meas tran error_8ma_mv param='(mean_8ma - 0.9)*1e3'

.end
