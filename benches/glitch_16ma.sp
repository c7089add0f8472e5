* Maedro en-glitch bench: en low for 20 ns at 16 mA, then recovery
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
Ven    ensrc  0   PWL(0 0 5n 0 5.05n {vdd} 100n {vdd} 100.05n 0 120n 0 120.05n {vdd})
Ren    ensrc  en  200
Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u
Bload  vout   0   I = 16e-3*min(max(v(vout)/0.3, 0), 1)

.ic v(vout)=0.9
.save v(vout)
.tran 250p 650n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran peak_16ma_v   max v(vout) from=100n to=650n
.meas tran mean_16ma     avg v(vout) from=550n to=650n
.meas tran error_16ma_mv param='(mean_16ma - 0.9)*1e3'

.end
