* Maedro power-down bench: input current with en low and the clock running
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
Ven    ensrc  0   0
Ren    ensrc  en  200
Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200

XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u
Bload  vout   0   I = 2e-3*min(max(v(vout)/0.3, 0), 1)

.ic v(vout)=0
.save v(vout) i(vsup)
.tran 250p 150n

* ---------------------------------------------------------------------------
* Figures, over 40 whole clock periods
* ---------------------------------------------------------------------------
.meas tran supply_avg     avg i(vsup) from=50n to=150n
.meas tran input_current_ua param='-supply_avg*1e6'

* vout held near ground by the load, so the switches see the whole of vin
.meas tran vout_avg       avg v(vout)  from=50n to=150n
.meas tran vout_mean_mv   param='vout_avg*1e3'

.end
