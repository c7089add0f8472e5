* Maedro regulation bench: wake at 2 mA, then windows at 2, 1, 8 and 16 mA
.param vdd=1.2
.include ../spice/maedro.spice
.include fast_shifts.inc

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
Ven    ensrc  0   PWL(0 0 10n 0 10.05n {vdd})
Ren    ensrc  en  200
Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u

* load in mA, cut below 0.3 V as logic does
Vprof  prof   0   PWL(0 2 350n 2 351n 1 510n 1 511n 8 670n 8 671n 16)
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)

* ---------------------------------------------------------------------------
* Probes
* ---------------------------------------------------------------------------
Xfast  xdut.clk_g xdut.hi xdut.lo1 xdut.lo2 fast_low clock_low fast_shift_probe vdd={vdd}
Berr   err    0   V = abs(v(vout) - 0.9)

.ic v(vout)=0
.save v(vout) v(err) v(fast_low) v(clock_low)
.tran 250p 870n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Windows of 100 ns start 60 ns after each load step and hold three orbits or
* more at every corner (the model's orbit period is 10 to 34 ns). The 16 mA
* window starts 100 ns after its step. At the fast corners the 8 to 16 mA step
* overshoots to within a few mV of the hi trip point, and where hi fires the
* loop takes about 90 ns to settle (extracted core, fast_hot).
.meas tran wake_last    when v(err)=0.025 cross=last from=10n to=350n
.meas tran wake_time_ns param='(wake_last - 10n)*1e9'
.meas tran wake_peak_v  max v(vout) from=10n to=350n

.meas tran mean_2ma     avg v(vout) from=250n to=350n
.meas tran mean_1ma     avg v(vout) from=410n to=510n
.meas tran mean_8ma     avg v(vout) from=570n to=670n
.meas tran mean_16ma    avg v(vout) from=770n to=870n
.meas tran dc_error_2ma_mv  param='(mean_2ma - 0.9)*1e3'
.meas tran dc_error_1ma_mv  param='(mean_1ma - 0.9)*1e3'
.meas tran dc_error_8ma_mv  param='(mean_8ma - 0.9)*1e3'
.meas tran dc_error_16ma_mv param='(mean_16ma - 0.9)*1e3'

.meas tran pp_1ma       pp v(vout) from=410n to=510n
.meas tran pp_8ma       pp v(vout) from=570n to=670n
.meas tran pp_16ma      pp v(vout) from=770n to=870n
.meas tran ripple_1ma_mv    param='pp_1ma*1e3'
.meas tran ripple_8ma_mv    param='pp_8ma*1e3'
.meas tran ripple_16ma_mv   param='pp_16ma*1e3'
.meas tran ripple_worst_mv  param='max(max(pp_1ma, pp_8ma), pp_16ma)*1e3'

* captures with a fast decision, 40 clocks a window
.meas tran fast_1ma     integ v(fast_low)  from=410n to=510n
.meas tran low_1ma      integ v(clock_low) from=410n to=510n
.meas tran fast_8ma     integ v(fast_low)  from=570n to=670n
.meas tran low_8ma      integ v(clock_low) from=570n to=670n
.meas tran fast_16ma    integ v(fast_low)  from=770n to=870n
.meas tran low_16ma     integ v(clock_low) from=770n to=870n
.meas tran fast_shifts  param='fast_count(fast_1ma, low_1ma, 40) + fast_count(fast_8ma, low_8ma, 40) + fast_count(fast_16ma, low_16ma, 40)'

.end
