* Maedro DC-error bench: settled at 2 mA, then at 16 mA, from a precharged start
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
Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u

* load in mA, cut below 0.3 V
Vprof  prof   0   PWL(0 2 160n 2 161n 16)
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)

* The wake ends on the first sample, since vout starts above the lo1 trip.
.ic v(vout)=0.9
.save v(vout)
.tran 250p 320n

* ---------------------------------------------------------------------------
* Figures, over 100 ns windows
* ---------------------------------------------------------------------------
.meas tran mean_2ma      avg v(vout) from=60n  to=160n
.meas tran mean_16ma     avg v(vout) from=220n to=320n
.meas tran error_2ma_mv  param='(mean_2ma - 0.9)*1e3'
.meas tran error_16ma_mv param='(mean_16ma - 0.9)*1e3'

.end
