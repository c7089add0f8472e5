* Maedro regulation bench: wake at 2 mA, then steady windows after every kind of approach
.param vdd=1.2
.include ../spice/maedro.spice
.include fast_shifts.inc

* ---------------------------------------------------------------------------
* Surroundings
* ---------------------------------------------------------------------------
* The supply steps by 100 mV inside 1.08 to 1.32 V at 16 mA. A corner at
* 1.32 V first steps down, so that the last step is up at every corner.
.param vsup_low  = {vdd > 1.25 ? vdd - 0.1 : vdd}
.param vsup_high = {vsup_low + 0.1}
Vsup   sup    0   PWL(0 {vdd} 1331n {vdd} 1332n {vsup_low} 1391n {vsup_low} 1392n {vsup_high})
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
*   10 ns       wake at 2 mA
*   351 ns      1 mA, from 2 mA
*   511 ns      8 mA
*   671 ns      16 mA, from 8 mA
*   871 ns      1 mA, released from 16 mA
*   1131 ns     16 mA, a settled step from 1 mA
*   1392 ns     16 mA, after the 100 mV supply step up
Vprof  prof   0   PWL(0 2 350n 2 351n 1 510n 1 511n 8 670n 8 671n 16 870n 16 871n 1
+                     1130n 1 1131n 16)
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)

* ---------------------------------------------------------------------------
* Probes
* ---------------------------------------------------------------------------
Xfast  xdut.clk_g xdut.hi xdut.lo1 xdut.lo2 fast_low clock_low fast_shift_probe vdd={vdd}
Berr   err    0   V = abs(v(vout) - 0.9)

.ic v(vout)=0
.save v(vout) v(err) v(fast_low) v(clock_low)
.tran 250p 1590n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Each ripple window is 100 ns, three orbits or more at every corner in the
* loop model, and starts after the settle time that the model gives for
* that approach. After the release vout must first fall back at the 1 mA
* load's own rate (0.5 mV/ns on 2 nF), so that window starts 160 ns on.
.meas tran wake_last    when v(err)=0.025 cross=last from=10n to=350n
.meas tran wake_time_ns param='(wake_last - 10n)*1e9'
.meas tran wake_peak_v  max v(vout) from=10n to=350n

.meas tran mean_2ma     avg v(vout) from=250n to=350n
.meas tran mean_8ma     avg v(vout) from=570n to=670n
.meas tran mean_16ma    avg v(vout) from=770n to=870n
.meas tran dc_error_2ma_mv  param='(mean_2ma - 0.9)*1e3'
.meas tran dc_error_8ma_mv  param='(mean_8ma - 0.9)*1e3'
.meas tran dc_error_16ma_mv param='(mean_16ma - 0.9)*1e3'

.meas tran pp_1ma_a     pp v(vout) from=410n  to=510n
.meas tran pp_1ma_b     pp v(vout) from=1030n to=1130n
.meas tran pp_8ma       pp v(vout) from=570n  to=670n
.meas tran pp_16ma_a    pp v(vout) from=770n  to=870n
.meas tran pp_16ma_b    pp v(vout) from=1230n to=1330n
.meas tran pp_16ma_c    pp v(vout) from=1490n to=1590n
.meas tran ripple_1ma_mv    param='max(pp_1ma_a, pp_1ma_b)*1e3'
.meas tran ripple_8ma_mv    param='pp_8ma*1e3'
.meas tran ripple_16ma_mv   param='max(max(pp_16ma_a, pp_16ma_b), pp_16ma_c)*1e3'
.meas tran ripple_worst_mv  param='max(max(ripple_1ma_mv, ripple_8ma_mv), ripple_16ma_mv)'

* captures with a fast decision, 40 clocks a window, summed over the windows
.meas tran fast_1ma_a   integ v(fast_low)  from=410n  to=510n
.meas tran low_1ma_a    integ v(clock_low) from=410n  to=510n
.meas tran fast_1ma_b   integ v(fast_low)  from=1030n to=1130n
.meas tran low_1ma_b    integ v(clock_low) from=1030n to=1130n
.meas tran fast_8ma     integ v(fast_low)  from=570n  to=670n
.meas tran low_8ma      integ v(clock_low) from=570n  to=670n
.meas tran fast_16ma_a  integ v(fast_low)  from=770n  to=870n
.meas tran low_16ma_a   integ v(clock_low) from=770n  to=870n
.meas tran fast_16ma_b  integ v(fast_low)  from=1230n to=1330n
.meas tran low_16ma_b   integ v(clock_low) from=1230n to=1330n
.meas tran fast_16ma_c  integ v(fast_low)  from=1490n to=1590n
.meas tran low_16ma_c   integ v(clock_low) from=1490n to=1590n
.meas tran fast_shifts  param='fast_count(fast_1ma_a, low_1ma_a, 40) + fast_count(fast_1ma_b, low_1ma_b, 40)
+                              + fast_count(fast_8ma, low_8ma, 40) + fast_count(fast_16ma_a, low_16ma_a, 40)
+                              + fast_count(fast_16ma_b, low_16ma_b, 40) + fast_count(fast_16ma_c, low_16ma_c, 40)'

.end
