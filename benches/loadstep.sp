* Maedro load-step bench: 1 to 16 to 1 mA with FDR, then again without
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
Vfdr   fdrsrc 0   PWL(0 {vdd} 600n {vdd} 600.1n 0)
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u

* load in mA with 1 ns edges, cut below 0.3 V
Vprof  prof   0   PWL(0 1 150n 1 151n 16 400n 16 401n 1 700n 1 701n 16 950n 16 951n 1)
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)

* start precharged so that the run begins near regulation
.ic v(vout)=0.9
.save v(vout)
.tran 250p 1200n

* ---------------------------------------------------------------------------
* Figures, from the 0.9 V target
* ---------------------------------------------------------------------------
.meas tran low_fdr       min v(vout) from=150n  to=400n
.meas tran high_fdr      max v(vout) from=400n  to=600n
.meas tran low_plain     min v(vout) from=700n  to=950n
.meas tran high_plain    max v(vout) from=950n  to=1200n
.meas tran undershoot_mv               param='(0.9 - low_fdr)*1e3'
.meas tran overshoot_mv                param='(high_fdr - 0.9)*1e3'
.meas tran undershoot_without_fdr_mv   param='(0.9 - low_plain)*1e3'
.meas tran overshoot_without_fdr_mv    param='(high_plain - 0.9)*1e3'

.end
