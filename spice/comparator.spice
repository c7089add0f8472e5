* ---------------------------------------------------------------------------
* comparator.spice           clocked StrongARM comparator with SR latch
* ---------------------------------------------------------------------------
.subckt comparator clk inp inn q vin vss

* tail
XMT  tail clk vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2   $ strong tail, 1 mV decided in 0.75 ns at slow_cold

* input pair
XM1  sp   inp tail vss sg13_lv_nmos w=20u  l=0.2u  ng=10  $ 4 um2, 2 mV Pelgrom sigma per device
XM2  sn   inn tail vss sg13_lv_nmos w=20u  l=0.2u  ng=10  $ short L keeps Vt high, so Vov stays low at 0.72 V

* cross-coupled latch
XM3  lp   ln  sp   vss sg13_lv_nmos w=3u   l=0.3u  ng=1   $ Vt 0.1 V below minimum L, regenerates at 1.08 V
XM4  ln   lp  sn   vss sg13_lv_nmos w=3u   l=0.3u  ng=1   $ 0.9 um2 holds its offset share near 1.3 mV
XM5  lp   ln  vin  vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ restores the losing side, offset share small
XM6  ln   lp  vin  vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ matched to XM5

* precharge
XM7  lp   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ recharges lp within the low phase at slow_hot
XM8  ln   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ matched to XM7
XM9  sp   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ recharges sp, about 20 fF with the pair drains
XM10 sn   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ matched to XM9

* equalisers
XME1 lp   clk ln   vin sg13_lv_pmos w=0.5u l=0.13u ng=1   $ removes the precharge residue of the last decision
XME2 sp   clk sn   vin sg13_lv_pmos w=1u   l=0.13u ng=2   $ same for sp and sn, one finger at each end of the precharge strip

* isolation inverters
XM11 lpb  lp  vin  vin sg13_lv_pmos w=1u   l=0.13u ng=1   $ equal load on lp and ln whatever the latch holds
XM12 lpb  lp  vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ trip near 0.46 vin, the NOR inputs ride out the dip
XM13 lnb  ln  vin  vin sg13_lv_pmos w=1u   l=0.13u ng=1   $ matched to XM11
XM14 lnb  ln  vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ matched to XM12

* SR latch, q side drives the load
XM15 m1   lnb vin  vin sg13_lv_pmos w=7u   l=0.13u ng=2   $ gate at the rail end, so lnb sees no stack state
XM16 q    qbi m1   vin sg13_lv_pmos w=7u   l=0.13u ng=2   $ series pair lifts about 35 fF of q load
XM17 q    lnb vss  vss sg13_lv_nmos w=3u   l=0.13u ng=2   $ resets q one stage after lnb
XM18 q    qbi vss  vss sg13_lv_nmos w=3u   l=0.13u ng=2   $ holds q low through precharge

* SR latch, qbi side
XM19 m2   lpb vin  vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ qbi carries only XM16 and XM18
XM20 qbi  q   m2   vin sg13_lv_pmos w=1.5u l=0.13u ng=1   $ matched to XM19
XM21 qbi  lpb vss  vss sg13_lv_nmos w=2.5u l=0.13u ng=1   $ pulls qbi down fast on a set
XM22 qbi  q   vss  vss sg13_lv_nmos w=2.5u l=0.13u ng=1   $ holds qbi low through precharge
.ends comparator
