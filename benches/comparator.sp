comparator decision time, supply current and kickback
* ---------------------------------------------------------------------------
* comparator.sp              comparator decision-time testbench
* ---------------------------------------------------------------------------
.param vdd=1.2
.include ../spice/comparator.spice

.param tper=2.5n tfirst=1n vcm=0.72 dm=1m
.param vhalf={vdd/2}

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
Vsup   vsup  0   {vdd}
Rsup   vsup  vin 0.1
Vbench vdrv  0   {vdd}

* clock buffer, sized like one leg of the clock gate
Vck  ck0 0 PULSE(0 {vdd} {tfirst} 50p 50p {tper/2-50p} {tper})
XMC1 ck1 ck0 vdrv vdrv sg13_lv_pmos w=1u   l=0.13u ng=1
XMC2 ck1 ck0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC3 clk ck1 vdrv vdrv sg13_lv_pmos w=3u   l=0.13u ng=1
XMC4 clk ck1 0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1
XCWK clk 0 cparasitic c=5f

* ---------------------------------------------------------------------------
* Inputs through matched source impedances
* ---------------------------------------------------------------------------
* Signs by edge: + + + - - - + - + - +. The tap moves on the falling edge
* before the evaluation it belongs to, so it settles for half a period.
Vtap  tsrc 0 PWL(0 {vcm+dm}
+  {tfirst+2.5*tper} {vcm+dm}  {tfirst+2.5*tper+50p} {vcm-dm}
+  {tfirst+5.5*tper} {vcm-dm}  {tfirst+5.5*tper+50p} {vcm+dm}
+  {tfirst+6.5*tper} {vcm+dm}  {tfirst+6.5*tper+50p} {vcm-dm}
+  {tfirst+7.5*tper} {vcm-dm}  {tfirst+7.5*tper+50p} {vcm+dm}
+  {tfirst+8.5*tper} {vcm+dm}  {tfirst+8.5*tper+50p} {vcm-dm}
+  {tfirst+9.5*tper} {vcm-dm}  {tfirst+9.5*tper+50p} {vcm+dm})

* tap: ladder Thevenin resistance and its filter cap
XRT   tsrc tpin 0 rppd w=0.5u l=2.87u
XCT   tpin 0    cap_cmim w=10u l=10u

* reference: a stiff 0.72 V through the same network as the tap, as the
* replica ladder gives each reference input in the sense core, so that the
* kick is common mode. A reference fed through a decoupled node stands about
* Q / (2 cref) high at each edge, 0.6 mV at typ with 20 pF and the 23 fC
* kick of the present input pair, and the bench would then measure that node.
Vref  rsrc 0 {vcm}
XRR   rsrc rpin 0 rppd w=0.5u l=2.87u
XCR   rpin 0    cap_cmim w=10u l=10u

* zero-volt probes for the input charge
Vkp   tpin inp  0
Vkn   rpin inn  0

* differential probe for the kickback measures, reads only
Bdif  dif 0 V=v(inp)-v(inn)

* ---------------------------------------------------------------------------
* Device under test and its load
* ---------------------------------------------------------------------------
XDUT clk inp inn q vin 0 comparator

* controller input and wire
XCLQ q 0 cparasitic c=15f

* the P segment's buffer, which drives the two switch drivers, each loaded
* by its 18u switch gate
XMB1 qb q    vdrv vdrv sg13_lv_pmos w=1u  l=0.13u ng=1
XMB2 qb q    0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB3 qs qb   vdrv vdrv sg13_lv_pmos w=4u  l=0.13u ng=2
XMB4 qs qb   0    0    sg13_lv_nmos w=2u  l=0.13u ng=1
XMD1 g1 qs   vdrv vdrv sg13_lv_pmos w=2u  l=0.13u ng=1
XMD2 g1 qs   m1   0    sg13_lv_nmos w=2u  l=0.13u ng=1
XMD3 m1 vdrv 0    0    sg13_lv_nmos w=2u  l=0.13u ng=1
XMD4 g2 qs   vdrv vdrv sg13_lv_pmos w=2u  l=0.13u ng=1
XMD5 g2 qs   m2   0    sg13_lv_nmos w=2u  l=0.13u ng=1
XMD6 m2 vdrv 0    0    sg13_lv_nmos w=2u  l=0.13u ng=1
XMS1 vdrv g1 vdrv vdrv sg13_lv_pmos w=18u l=0.13u ng=6
XMS2 vdrv g2 vdrv vdrv sg13_lv_pmos w=18u l=0.13u ng=6

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The 5 ps print step also caps the time step. At 250 ps the decision reads
* about 50 ps early.
.option method=gear reltol=1e-4
.tran 5p {tfirst+10*tper+1.5n}
.save v(clk) v(q) v(inp) v(inn) v(dif) i(vsup) i(vkp) i(vkn)

* decisions on the edges where q must toggle
.meas tran pos6  TRIG v(clk) VAL=vhalf RISE=1 TD={tfirst+6*tper-0.2n}
+                TARG v(q)   VAL=vhalf RISE=1 TD={tfirst+6*tper-0.2n}
.meas tran pos8  TRIG v(clk) VAL=vhalf RISE=1 TD={tfirst+8*tper-0.2n}
+                TARG v(q)   VAL=vhalf RISE=1 TD={tfirst+8*tper-0.2n}
.meas tran pos10 TRIG v(clk) VAL=vhalf RISE=1 TD={tfirst+10*tper-0.2n}
+                TARG v(q)   VAL=vhalf RISE=1 TD={tfirst+10*tper-0.2n}
.meas tran neg3  TRIG v(clk) VAL=vhalf RISE=1 TD={tfirst+3*tper-0.2n}
+                TARG v(q)   VAL=vhalf FALL=1 TD={tfirst+3*tper-0.2n}
.meas tran neg7  TRIG v(clk) VAL=vhalf RISE=1 TD={tfirst+7*tper-0.2n}
+                TARG v(q)   VAL=vhalf FALL=1 TD={tfirst+7*tper-0.2n}
.meas tran neg9  TRIG v(clk) VAL=vhalf RISE=1 TD={tfirst+9*tper-0.2n}
+                TARG v(q)   VAL=vhalf FALL=1 TD={tfirst+9*tper-0.2n}
.meas tran decision_pos_ns param='max(pos6, max(pos8, pos10))*1e9'
.meas tran decision_neg_ns param='max(neg3, max(neg7, neg9))*1e9'
.meas tran decision_ns     param='max(decision_pos_ns, decision_neg_ns)'

* q just before each falling edge, where the controller samples it
.meas tran q0  FIND v(q) AT={tfirst+0*tper+1.2n}
.meas tran q1  FIND v(q) AT={tfirst+1*tper+1.2n}
.meas tran q2  FIND v(q) AT={tfirst+2*tper+1.2n}
.meas tran q3  FIND v(q) AT={tfirst+3*tper+1.2n}
.meas tran q4  FIND v(q) AT={tfirst+4*tper+1.2n}
.meas tran q5  FIND v(q) AT={tfirst+5*tper+1.2n}
.meas tran q6  FIND v(q) AT={tfirst+6*tper+1.2n}
.meas tran q7  FIND v(q) AT={tfirst+7*tper+1.2n}
.meas tran q8  FIND v(q) AT={tfirst+8*tper+1.2n}
.meas tran q9  FIND v(q) AT={tfirst+9*tper+1.2n}
.meas tran q10 FIND v(q) AT={tfirst+10*tper+1.2n}
.meas tran follow_errors param='(q0<vhalf)+(q1<vhalf)+(q2<vhalf)+(q3>vhalf)+(q4>vhalf)+(q5>vhalf)+(q6<vhalf)+(q7>vhalf)+(q8<vhalf)+(q9>vhalf)+(q10<vhalf)'

* supply over whole periods, q toggling every cycle and q held
.meas tran isup_toggle AVG i(vsup) FROM={tfirst+6*tper-0.3n} TO={tfirst+10*tper-0.3n}
.meas tran isup_hold   AVG i(vsup) FROM={tfirst+1*tper-0.3n} TO={tfirst+3*tper-0.3n}
.meas tran supply_ua      param='-isup_toggle*1e6'
.meas tran supply_hold_ua param='-isup_hold*1e6'

* charge into each input over one evaluation phase
.meas tran qkp INTEG i(vkp) FROM={tfirst+4*tper} TO={tfirst+4.5*tper}
.meas tran qkn INTEG i(vkn) FROM={tfirst+4*tper} TO={tfirst+4.5*tper}
.meas tran kick_p_fc param='qkp*1e15'
.meas tran kick_n_fc param='qkn*1e15'

* differential error left at the start of an evaluation
.meas tran dmax5  MAX v(dif) FROM={tfirst+5*tper-100p} TO={tfirst+5*tper+50p}
.meas tran dmin5  MIN v(dif) FROM={tfirst+5*tper-100p} TO={tfirst+5*tper+50p}
.meas tran dmax10 MAX v(dif) FROM={tfirst+10*tper-100p} TO={tfirst+10*tper+50p}
.meas tran dmin10 MIN v(dif) FROM={tfirst+10*tper-100p} TO={tfirst+10*tper+50p}
.meas tran kick_mv param='max(max(abs(dmax5+dm), abs(dmin5+dm)), max(abs(dmax10-dm), abs(dmin10-dm)))*1e3'

.end
