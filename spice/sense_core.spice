* ---------------------------------------------------------------------------
* sense_core.spice           ladder, reference branches and four comparators
* ---------------------------------------------------------------------------
* Each comparator sees its tap and its own reference branch through equal
* resistance and equal capacitance, so the kick at evaluation is common mode.
.subckt sense_core vout vref clk_g en vin vss hi lo lo1 lo2

* divider
XLAD vout en t_hi t_0 t_1 t_2 vss ladder

* decoupled reference node
XCREF vref vss cap_cmim w=36.5u l=36.5u        $ 2 pF holds the shared node through four kicks

* reference branches, each equal to its tap's Thevenin resistance
XRBH vref r_hi vss rppd w=2u l=13.40u          $ 1762 ohm, 77 units
XRB0 vref r_0  vss rppd w=2u l=12.08u          $ 1592 ohm, 80 units
XRB1 vref r_1  vss rppd w=2u l=10.62u          $ 1404 ohm, 83 units
XRB2 vref r_2  vss rppd w=2u l=9.573u          $ 1269 ohm, 85 units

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
