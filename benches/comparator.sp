comparator decision time, supply current and kickback
* ---------------------------------------------------------------------------
* comparator.sp              comparator decision-time testbench
* ---------------------------------------------------------------------------
.param vdd=1.2
.include ../spice/comparator.spice

.param tper=2.5n tfirst=1n vcm=0.72 dm=1m
.param vhalf={vdd/2}

* supplies
Vsup   vsup  0 {vdd}
Rsup   vsup  vin 0.1
Vbench vdrv  0 {vdd}

* clock buffer
Vck  ck0 0 PULSE(0 {vdd} {tfirst} 50p 50p {tper/2-50p} {tper})
XMC1 ck1 ck0 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMC2 ck1 ck0 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC3 clk ck1 vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=1
XMC4 clk ck1 0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1
XCWK clk 0 cparasitic c=5f

* tap side, ladder Thevenin
Vtap  tsrc 0 PWL(0 {vcm+dm}
+  {3*tper-0.5n} {vcm+dm}  {3*tper-0.45n} {vcm-dm}
+  {6*tper-0.5n} {vcm-dm}  {6*tper-0.45n} {vcm+dm}
+  {7*tper-0.5n} {vcm+dm}  {7*tper-0.45n} {vcm-dm}
+  {8*tper-0.5n} {vcm-dm}  {8*tper-0.45n} {vcm+dm}
+  {9*tper-0.5n} {vcm+dm}  {9*tper-0.45n} {vcm-dm}
+ {10*tper-0.5n} {vcm-dm} {10*tper-0.45n} {vcm+dm})
XRT   tsrc tpin 0 rppd w=0.5u l=2.87u
XCT   tpin 0 cap_cmim w=10u l=10u
Vkp   tpin inp 0

* reference side, own branch from a decoupled node
Vref  rsrc 0 {vcm}
XRR0  rsrc vref 0 rppd w=0.5u l=1.7u
XCR0  vref 0 cap_cmim w=36u l=36u
XRR   vref rpin 0 rppd w=0.5u l=2.87u
XCR   rpin 0 cap_cmim w=10u l=10u
Vkn   rpin inn 0

* device under test
XDUT clk inp inn q vin 0 comparator

* next stage: controller input and two P-segment drivers
XCLQ q 0 cparasitic c=15f
XMD1 g1 q  vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMD2 g1 q  m1   0    sg13_lv_nmos w=2u l=0.13u ng=1
XMD3 m1 vdrv 0  0    sg13_lv_nmos w=2u l=0.13u ng=1
XMD4 g2 q  vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMD5 g2 q  m2   0    sg13_lv_nmos w=2u l=0.13u ng=1
XMD6 m2 vdrv 0  0    sg13_lv_nmos w=2u l=0.13u ng=1
XMS1 vdrv g1 vdrv vdrv sg13_lv_pmos w=18u l=0.13u ng=6
XMS2 vdrv g2 vdrv vdrv sg13_lv_pmos w=18u l=0.13u ng=6

.option method=gear reltol=1e-4
.tran 5p {11*tper+0.5n}
.save v(clk) v(q) v(inp) v(inn) v(xdut.lp) v(xdut.ln) v(xdut.sp) v(xdut.sn) v(xdut.tail) i(vsup) i(vkp) i(vkn)

.end
