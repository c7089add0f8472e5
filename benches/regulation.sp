* Maedro regulation bench: wake at 2 mA, then windows at 2, 1, 8 and 16 mA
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
Ven    ensrc  0   PWL(0 0 20n 0 20.05n {vdd})
Ren    ensrc  en  200
Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u

* load in mA, cut below 0.3 V as logic does
Vprof  prof   0   PWL(0 2 600n 2 601n 1 850n 1 851n 8 1100n 8 1101n 16)
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)

* ---------------------------------------------------------------------------
* Code and fast-shift detector
* ---------------------------------------------------------------------------
* A move of three or six switches is the only way the code can change by more
* than two within one clock, so |code(t) - code(t - T)| > 2.5 marks it.
Bcode  code   0   V = (v(xdut.on0)+v(xdut.on1)+v(xdut.on2)+v(xdut.on3)+v(xdut.on4)+v(xdut.on5)
+                     +v(xdut.on6)+v(xdut.on7)+v(xdut.on8)+v(xdut.on9)+v(xdut.on10)+v(xdut.on11)
+                     +v(xdut.on12)+v(xdut.on13)+v(xdut.on14)+v(xdut.on15)+v(xdut.on16)+v(xdut.on17)
+                     +v(xdut.on18)+v(xdut.on19)+v(xdut.on20)+v(xdut.on21)+v(xdut.on22)+v(xdut.on23))/{vdd}
Tline  code   0   coded 0 Z0=1k TD=2.5n
Rterm  coded  0   1k
Bfast  fast   0   V = 0.5*(1 + tanh(20*(abs(v(code) - v(coded)) - 2.5)))
Berr   err    0   V = abs(v(vout) - 0.9)

.ic v(vout)=0
.save v(vout) v(code) v(fast) v(err)
.tran 250p 1350n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran wake_last    when v(err)=0.025 cross=last from=20n to=600n
.meas tran wake_time_ns param='(wake_last - 20n)*1e9'
.meas tran wake_peak_v  max v(vout) from=20n to=600n

.meas tran mean_2ma     avg v(vout) from=450n to=600n
.meas tran mean_1ma     avg v(vout) from=700n to=850n
.meas tran mean_8ma     avg v(vout) from=950n to=1100n
.meas tran mean_16ma    avg v(vout) from=1200n to=1350n
.meas tran dc_error_2ma_mv  param='(mean_2ma - 0.9)*1e3'
.meas tran dc_error_1ma_mv  param='(mean_1ma - 0.9)*1e3'
.meas tran dc_error_8ma_mv  param='(mean_8ma - 0.9)*1e3'
.meas tran dc_error_16ma_mv param='(mean_16ma - 0.9)*1e3'

.meas tran pp_1ma       pp v(vout) from=700n to=850n
.meas tran pp_8ma       pp v(vout) from=950n to=1100n
.meas tran pp_16ma      pp v(vout) from=1200n to=1350n
.meas tran ripple_1ma_mv    param='pp_1ma*1e3'
.meas tran ripple_8ma_mv    param='pp_8ma*1e3'
.meas tran ripple_16ma_mv   param='pp_16ma*1e3'
.meas tran ripple_worst_mv  param='max(max(pp_1ma, pp_8ma), pp_16ma)*1e3'

.meas tran fast_1ma     integ v(fast) from=700n to=850n
.meas tran fast_8ma     integ v(fast) from=950n to=1100n
.meas tran fast_16ma    integ v(fast) from=1200n to=1350n
.meas tran fast_shifts  param='floor((fast_1ma + fast_8ma + fast_16ma)/2.5n + 0.5)'

.end
