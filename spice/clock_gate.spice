* ---------------------------------------------------------------------------
* clock_gate.spice           latch-based clock gate with output buffer
* ---------------------------------------------------------------------------
.subckt clock_gate clk en clk_g vin vss

* input buffer, kept small because it toggles in power-down
XMP1 clkb clk  vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1   $ least load on the clock pin
XMN1 clkb clk  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 clkd clkb vin vin sg13_lv_pmos w=1u l=0.13u ng=1     $ drives latch and NAND in 40 ps
XMN2 clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable latch, transparent while clk is low
XMN3 latch clkb en    vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ input pass gate
XMP3 latch clkd en    vin sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP4 enb   latch vin  vin sg13_lv_pmos w=0.4u l=0.13u ng=1   $ storage inverter
XMN4 enb   latch vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP5 enl   enb   vin  vin sg13_lv_pmos w=0.6u l=0.13u ng=1   $ latched enable
XMN5 enl   enb   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN6 latch clkd  enl  vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ feedback pass gate, closed while clk is high
XMP6 latch clkb  enl  vin sg13_lv_pmos w=0.3u l=0.13u ng=1

* gate: NAND of clock and latched enable
XMP7 gateb clkd vin   vin sg13_lv_pmos w=1u l=0.13u ng=1     $ small clock input for power-down current
XMP8 gateb enl  vin   vin sg13_lv_pmos w=1u l=0.13u ng=1
XMN7 gateb clkd stack vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN8 stack enl  vss   vss sg13_lv_nmos w=1u l=0.13u ng=1

* output buffer for four comparators and the controller
XMP9 clk_g gateb vin vin sg13_lv_pmos w=6u l=0.13u ng=2     $ 60 ps edges into about 80 fF
XMN9 clk_g gateb vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* wire loads
XCW1 clkd  vss cparasitic c=2f
XCW2 gateb vss cparasitic c=2f
XCW3 clk_g vss cparasitic c=15f                            $ clock spine to four comparators
.ends clock_gate
