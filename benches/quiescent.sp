* Maedro quiescent bench: input minus load current at 2 mA and 400 MHz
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
Vload  vout   load 0
Bload  load   0   I = 2e-3*min(max(v(load)/0.3, 0), 1)

.ic v(vout)=0.9
.save v(vout) v(vin) i(vsup) i(vload)
.tran 250p 360n

* ---------------------------------------------------------------------------
* Figures, over 80 clock periods
* ---------------------------------------------------------------------------
* The charge that the 2 nF output and 1 nF input capacitors gain over the
* window is taken out, so that an orbit cut short does not count as current.
.meas tran supply_avg  avg i(vsup)  from=150n to=350n
.meas tran load_avg    avg i(vload) from=150n to=350n
.meas tran vout_start  find v(vout) at=150n
.meas tran vout_end    find v(vout) at=350n
.meas tran vin_start   find v(vin)  at=150n
.meas tran vin_end     find v(vin)  at=350n
.meas tran current_ua  param='(-supply_avg - load_avg - (2n*(vout_end - vout_start) + 1n*(vin_end - vin_start))/200n)*1e6'

.end
