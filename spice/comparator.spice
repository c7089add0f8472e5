* ---------------------------------------------------------------------------
* comparator.spice           clocked StrongARM comparator with SR latch
* ---------------------------------------------------------------------------
.subckt comparator clk inp inn q vin vss

* tail
XMT  tail clk vss  vss sg13_lv_nmos w=4u l=0.13u ng=2

* input pair
XM1  sp   inp tail vss sg13_lv_nmos w=8u l=1u ng=4
XM2  sn   inn tail vss sg13_lv_nmos w=8u l=1u ng=4

* cross-coupled latch
XM3  lp   ln  sp   vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4  ln   lp  sn   vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5  lp   ln  vin  vin sg13_lv_pmos w=2u l=0.13u ng=1
XM6  ln   lp  vin  vin sg13_lv_pmos w=2u l=0.13u ng=1

* precharge
XM7  lp   clk vin  vin sg13_lv_pmos w=1u l=0.13u ng=1
XM8  ln   clk vin  vin sg13_lv_pmos w=1u l=0.13u ng=1
XM9  sp   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 sn   clk vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffers
XM11 lpb  lp  vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 lpb  lp  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
XM13 lnb  ln  vin  vin sg13_lv_pmos w=0.5u l=0.13u ng=1
XM14 lnb  ln  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

* SR latch, NOR pair
XM15 qi   lnb m1   vin sg13_lv_pmos w=2u l=0.13u ng=1
XM16 m1   qbi vin  vin sg13_lv_pmos w=2u l=0.13u ng=1
XM17 qi   lnb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 qi   qbi vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM19 qbi  lpb m2   vin sg13_lv_pmos w=2u l=0.13u ng=1
XM20 m2   qi  vin  vin sg13_lv_pmos w=2u l=0.13u ng=1
XM21 qbi  lpb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM22 qbi  qi  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output driver
XM23 q    qbi vin  vin sg13_lv_pmos w=3u l=0.13u ng=1
XM24 q    qbi vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* wire loads
XCW1 lp   vss cparasitic c=2f
XCW2 ln   vss cparasitic c=2f
XCW3 sp   vss cparasitic c=1f
XCW4 sn   vss cparasitic c=1f
XCW5 tail vss cparasitic c=1f
XCW6 qi   vss cparasitic c=1f
XCW8 qbi  vss cparasitic c=1f
XCW7 clk  vss cparasitic c=3f
.ends comparator
