comparator offset, found by the comparator's own delta-sigma loop
* ---------------------------------------------------------------------------
* offset.sp                  comparator input offset at the tap
* ---------------------------------------------------------------------------
* The comparator closes a first-order delta-sigma loop on its own input: after
* each decision the tap source steps away from the side that q chose, so it
* walks to the trip point and then dithers about it. The offset is the mean of
* the source over the last 24 clocks, where it alternates between the two
* levels that bracket the trip point. Steps are 1 mV for 24 clocks, which
* reach any offset within 20 mV, and 0.1 mV after that. A run is one mismatch
* sample.
.param vdd=1.2
.include ../spice/comparator.spice

.param tper=2.5n tfirst=1n vcm=0.72
.param ncoarse=24 nfine=40 nmean=24
.param coarse=1m fine=0.1m
.param vhalf={vdd/2}
.param tend={tfirst+(ncoarse+nfine)*tper}

* ---------------------------------------------------------------------------
* Supplies and clock, as in the comparator bench
* ---------------------------------------------------------------------------
Vsup   vsup  0   {vdd}
Rsup   vsup  vin 0.1
Vbench vdrv  0   {vdd}

Vck  ck0 0 PULSE(0 {vdd} {tfirst} 50p 50p {tper/2-50p} {tper})
XMC1 ck1 ck0 vdrv vdrv sg13_lv_pmos w=1u   l=0.13u ng=1
XMC2 ck1 ck0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC3 clk ck1 vdrv vdrv sg13_lv_pmos w=3u   l=0.13u ng=1
XMC4 clk ck1 0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1
XCWK clk 0 cparasitic c=5f

* ---------------------------------------------------------------------------
* The loop: an ideal integrator moved once a clock
* ---------------------------------------------------------------------------
* The step window sits 1.3 to 1.5 ns after each rising edge, while q holds
* its decision through the precharge, and leaves the tap 0.95 ns (four time
* constants of its filter) to settle before the next edge. step is 1 in the
* coarse clocks and fine/coarse after them.
Vwin  win  0 PULSE(0 1 {tfirst+1.3n} 10p 10p 180p {tper})
Vstep step 0 PWL(0 1 {tfirst+ncoarse*tper} 1 {tfirst+ncoarse*tper+10p} {fine/coarse})
Cint  vx   0 1p
Rint  vx   0 1e12
Bint  0 vx I={coarse*1p/200p}*v(win)*v(step)*(v(q) > vhalf ? -1 : 1)
.ic v(vx)=0

* tap source and its network, as in the comparator bench
Btap  tsrc 0 V={vcm}+v(vx)
XRT   tsrc tpin 0 rppd w=0.5u l=2.87u
XCT   tpin 0    cap_cmim w=10u l=10u

* reference: a stiff 0.72 V through the same network as the tap, so that
* the kick is common mode. Fed through a decoupled node, as in the
* comparator bench, the reference would stand about Q / (2 cref) high and
* add 0.3 to 1 mV to every sample.
Vref  rsrc 0 {vcm}
XRR   rsrc rpin 0 rppd w=0.5u l=2.87u
XCR   rpin 0    cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Device under test and its load: a controller input, its wire and the
* P segment's buffer
* ---------------------------------------------------------------------------
XDUT clk tpin rpin q vin 0 comparator
XCLQ q 0 cparasitic c=15f
XMB1 qb q vdrv vdrv sg13_lv_pmos w=1u  l=0.13u ng=1
XMB2 qb q 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4
.tran 20p {tend}
.save v(vx) v(q) v(clk)

* mean of the source over the last nmean clocks, from one step window to the
* same point nmean clocks later
.meas tran vmean AVG v(vx) FROM={tfirst+(ncoarse+nfine-nmean)*tper+1.5n} TO={tfirst+(ncoarse+nfine-1)*tper+1.5n}
.meas tran vspan_max MAX v(vx) FROM={tfirst+(ncoarse+nfine-nmean)*tper+1.5n} TO={tfirst+(ncoarse+nfine-1)*tper+1.5n}
.meas tran vspan_min MIN v(vx) FROM={tfirst+(ncoarse+nfine-nmean)*tper+1.5n} TO={tfirst+(ncoarse+nfine-1)*tper+1.5n}
.meas tran offset_mv param='vmean*1e3'
.meas tran dither_mv param='(vspan_max-vspan_min)*1e3'

.end
