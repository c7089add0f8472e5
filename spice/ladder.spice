* ---------------------------------------------------------------------------
* ladder.spice               rppd sense divider with power-down switch
* ---------------------------------------------------------------------------
* 100 equal units of rppd w=2u l=0.5u (about 99.5 ohm each), t_0 at unit 80
* from the bottom. Every unit keeps its own contacts, so the tap ratios hold
* over temperature, where one long device a tap interval would not.

* five units in series
.subckt ladder_five top bottom vss
XR1 top n1     vss rppd w=2u l=0.5u
XR2 n1  n2     vss rppd w=2u l=0.5u
XR3 n2  n3     vss rppd w=2u l=0.5u
XR4 n3  n4     vss rppd w=2u l=0.5u
XR5 n4  bottom vss rppd w=2u l=0.5u
.ends ladder_five

.subckt ladder vout en t_hi t_0 t_1 t_2 vss

* units 86 to 100, lo2 at 0.9 - 53 mV
XF20 vout f19  vss ladder_five
XF19 f19  f18  vss ladder_five
XF18 f18  t_2  vss ladder_five

* units 84 to 85
XR85 t_2  u84  vss rppd w=2u l=0.5u
XR84 u84  t_1  vss rppd w=2u l=0.5u

* units 81 to 83, lo1 at 0.9 - 32 mV
XR83 t_1  u82  vss rppd w=2u l=0.5u
XR82 u82  u81  vss rppd w=2u l=0.5u
XR81 u81  t_0  vss rppd w=2u l=0.5u

* units 78 to 80, t_0 at 0.8
XR80 t_0  u79  vss rppd w=2u l=0.5u
XR79 u79  u78  vss rppd w=2u l=0.5u
XR78 u78  t_hi vss rppd w=2u l=0.5u

* units 1 to 77, hi at 0.9 + 35 mV
XR77 t_hi u76  vss rppd w=2u l=0.5u
XR76 u76  u75  vss rppd w=2u l=0.5u
XF15 u75  f14  vss ladder_five
XF14 f14  f13  vss ladder_five
XF13 f13  f12  vss ladder_five
XF12 f12  f11  vss ladder_five
XF11 f11  f10  vss ladder_five
XF10 f10  f9   vss ladder_five
XF9  f9   f8   vss ladder_five
XF8  f8   f7   vss ladder_five
XF7  f7   f6   vss ladder_five
XF6  f6   f5   vss ladder_five
XF5  f5   f4   vss ladder_five
XF4  f4   f3   vss ladder_five
XF3  f3   f2   vss ladder_five
XF2  f2   f1   vss ladder_five
XF1  f1   bot  vss ladder_five

* power-down switch
XMSW bot en vss vss sg13_lv_nmos w=24u l=0.13u ng=4   $ 39 ohm at slow_hot, 0.7 mV at vout
.ends ladder
