* ---------------------------------------------------------------------------
* sense_core.spice           ladder, reference replica and four comparators
* ---------------------------------------------------------------------------
* The reference inputs hang on a replica of the ladder whose two ends are tied
* to the decoupled reference node. Each reference input then sees the same
* resistances to its neighbours and to a stiff node as its tap, with equal
* capacitance, so the kick of the four comparators is common mode. Separate
* branches of the tap's Thevenin resistance to one node left 13 to 18 mV of
* trip error at typical.

* replica of the ladder, no DC current
.subckt reference_ladder vref r_hi r_0 r_1 r_2 vss

* units 86 to 100
XF20 vref f19  vss ladder_five
XF19 f19  f18  vss ladder_five
XF18 f18  r_2  vss ladder_five

* units 78 to 85
XR85 r_2  u84  vss rppd w=2u l=0.5u
XR84 u84  r_1  vss rppd w=2u l=0.5u
XR83 r_1  u82  vss rppd w=2u l=0.5u
XR82 u82  u81  vss rppd w=2u l=0.5u
XR81 u81  r_0  vss rppd w=2u l=0.5u
XR80 r_0  u79  vss rppd w=2u l=0.5u
XR79 u79  u78  vss rppd w=2u l=0.5u
XR78 u78  r_hi vss rppd w=2u l=0.5u

* units 1 to 77
XR77 r_hi u76  vss rppd w=2u l=0.5u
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
XF1  f1   vref vss ladder_five
.ends reference_ladder

.subckt sense_core vout vref clk_g en vin vss hi lo lo1 lo2

* divider and its replica
XLAD  vout en t_hi t_0 t_1 t_2 vss ladder
XREP  vref r_hi r_0 r_1 r_2 vss reference_ladder
XCREF vref vss cap_cmim w=73u l=73u            $ 8 pF, holds vref within the kick of four inputs

* matched input capacitors
XCTH t_hi vss cap_cmim w=10u l=10u             $ 150 fF, tap time constant under 0.3 ns
XCRH r_hi vss cap_cmim w=10u l=10u
XCT0 t_0  vss cap_cmim w=10u l=10u
XCR0 r_0  vss cap_cmim w=10u l=10u
XCT1 t_1  vss cap_cmim w=10u l=10u
XCR1 r_1  vss cap_cmim w=10u l=10u
XCT2 t_2  vss cap_cmim w=10u l=10u
XCR2 r_2  vss cap_cmim w=10u l=10u

* comparators, q high when inp > inn
XCHI clk_g t_hi r_hi hi  vin vss comparator    $ vout above 0.9 + dV1
XCLO clk_g r_0  t_0  lo  vin vss comparator    $ vout below 0.9
XCL1 clk_g r_1  t_1  lo1 vin vss comparator    $ vout below 0.9 - dV1
XCL2 clk_g r_2  t_2  lo2 vin vss comparator    $ vout below 0.9 - dV2
.ends sense_core
