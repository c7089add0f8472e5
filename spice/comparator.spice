* ---------------------------------------------------------------------------
* comparator.spice           clocked StrongARM comparator with SR latch
* ---------------------------------------------------------------------------
.subckt comparator clk inp inn q vin vss

* tail
XMT  tail clk vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2   $ lo decides 1 mV in the core within 0.9 ns at slow_cold and slow_hot

* input pair
XM1  sp   inp tail vss sg13_lv_nmos w=20u  l=0.2u  ng=8   $ 4 um2, 2 mV sigma per device, each um2 more costs 4 uA
XM2  sn   inn tail vss sg13_lv_nmos w=20u  l=0.2u  ng=8   $ short L keeps Vt high, so Vov and channel charge stay low

* cross-coupled latch
XM3  lp   ln  sp   vss sg13_lv_nmos w=3u   l=0.3u  ng=1   $ Vt 0.1 V below minimum L, regenerates at 1.08 V
XM4  ln   lp  sn   vss sg13_lv_nmos w=3u   l=0.3u  ng=1   $ larger raises its own sensitivity, and its share stays near 1.8 mV
XM5  lp   ln  vin  vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ narrower raises the XM3 share more than it saves
XM6  ln   lp  vin  vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ matched to XM5

* precharge
XM7  lp   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ one width with XM9 in the drawn precharge strip
XM8  ln   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ matched to XM7
XM9  sp   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ at 0.3 um sp, sn lag and leave 1.3 mV at the inputs
XM10 sn   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ matched to XM9

* equalisers
XME1 lp   clk ln   vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ removes the precharge residue of the last decision
XME2 sp   clk sn   vin sg13_lv_pmos w=1u   l=0.13u ng=1   $ odd ng gives sp and sn equal junctions, as drawn

* isolation inverters
XM11 lpb  lp  vin  vin sg13_lv_pmos w=0.8u l=0.13u ng=1   $ lifts lpb and its metal4 run in time at slow_cold
XM12 lpb  lp  vss  vss sg13_lv_nmos w=0.9u l=0.13u ng=1   $ pulls lpb down in the precharge, 4.5 um of NOR gate
XM13 lnb  ln  vin  vin sg13_lv_pmos w=0.8u l=0.13u ng=1   $ matched to XM11
XM14 lnb  ln  vss  vss sg13_lv_nmos w=0.9u l=0.13u ng=1   $ matched to XM12

* SR latch, q side drives the load
XM15 m1   lnb vin  vin sg13_lv_pmos w=3u   l=0.13u ng=2   $ gate at the rail end, so lnb sees no stack state
XM16 q    qbi m1   vin sg13_lv_pmos w=4u   l=0.13u ng=2   $ wider than XM15, q rises 25 ps sooner, and lnb keeps its load
XM17 q    lnb vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=2   $ resets q one stage after lnb
XM18 q    qbi vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=2   $ holds q low through precharge, matched to XM17

* SR latch, qbi side
XM19 m2   lpb vin  vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ lpb carries 4.5 um of gate like lnb, no side favoured
XM20 qbi  q   m2   vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ matched to XM19
XM21 qbi  lpb vss  vss sg13_lv_nmos w=3u   l=0.13u ng=1   $ pulls qbi down fast, a set takes two stages
XM22 qbi  q   vss  vss sg13_lv_nmos w=3u   l=0.13u ng=1   $ holds qbi low through precharge
.ends comparator
