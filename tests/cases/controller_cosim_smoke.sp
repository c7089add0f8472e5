controller d_cosim smoke test
* ---------------------------------------------------------------------------
* controller_cosim_smoke.sp   controller d_cosim link smoke test
* ---------------------------------------------------------------------------

* Runs from the repository root after the controller library is built.
.include build/rtl/controller_parameters.spice

.param vdd      = 1.2
.param period   = 2.5n
.param edge0    = 3.025n
.func  after(n) {edge0 + n*period + 1n}

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------

* Rising edge n + 1 of clk_g, the capture edge n, sits at edge0 + n*period.
Vclk   clk_source 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rclk   clk_source clk_g 200
Cclk   clk_g 0 5f

* ---------------------------------------------------------------------------
* Pins
* ---------------------------------------------------------------------------

Ven    en_source 0 PWL(0 0
+                   3.725n 0        3.775n {vdd}
+                 304.200n {vdd}  304.250n 0
+                 308.725n 0      308.775n {vdd})
Ren    en_source en 1k
Cen    en 0 5f

Vfdr   fdr_en_source 0 PWL(0 {vdd}
+                 271.500n {vdd}  271.550n 0)
Rfdr   fdr_en_source fdr_en 1k
Cfdr   fdr_en 0 5f

* ---------------------------------------------------------------------------
* Comparator decisions
* ---------------------------------------------------------------------------

* Each change lands 0.8 ns after a rising clk_g edge, as from the SR latches,
* and is captured on the next rising edge.
* Sequence by capture edge:
*   4-68     wake ramp, lo2 clears on the way
*   69       lo1 clears, the wake ends with six off
*   70       lo2 and lo1 under the guard
*   74-85    lo1 spent, then re-armed by lo, each lo1 move taken back
*            when lo falls (77, 84)
*   86-89    lo2 together with lo1
*   91-105   lo low, a take-back, hi on 92-93, then the code falls
*   108-164  fdr_en low
*   110-117  the same lo2 and hi pattern
*   121-122  en low
*   124-159  second wake, ended by hi
* hi rises on edge 159 with lo1 still high, which the rail cannot do, so that
* the hi term of the wake exit is seen on its own.
Vhi    hi_source 0 PWL(0 0
+                 231.300n 0      231.350n {vdd}
+                 236.300n {vdd}  236.350n 0
+                 288.800n 0      288.850n {vdd}
+                 296.300n {vdd}  296.350n 0
+                 398.800n 0      398.850n {vdd}
+                 401.300n {vdd}  401.350n 0)
Rhi    hi_source hi 1k
Chi    hi 0 5f

Vlo    lo_source 0 PWL(0 {vdd}
+                 193.800n {vdd}  193.850n 0
+                 198.800n 0      198.850n {vdd}
+                 211.300n {vdd}  211.350n 0
+                 216.300n 0      216.350n {vdd}
+                 228.800n {vdd}  228.850n 0
+                 266.300n 0      266.350n {vdd}
+                 288.800n {vdd}  288.850n 0
+                 296.300n 0      296.350n {vdd})
Rlo    lo_source lo 1k
Clo    lo 0 5f

Vlo1   lo1_source 0 PWL(0 {vdd}
+                 173.800n {vdd}  173.850n 0
+                 176.300n 0      176.350n {vdd}
+                 178.800n {vdd}  178.850n 0
+                 186.300n 0      186.350n {vdd}
+                 191.300n {vdd}  191.350n 0
+                 201.300n 0      201.350n {vdd}
+                 206.300n {vdd}  206.350n 0
+                 216.300n 0      216.350n {vdd}
+                 226.300n {vdd}  226.350n 0
+                 276.300n 0      276.350n {vdd}
+                 283.800n {vdd}  283.850n 0
+                 311.300n 0      311.350n {vdd}
+                 401.300n {vdd}  401.350n 0)
Rlo1   lo1_source lo1 1k
Clo1   lo1 0 5f

Vlo2   lo2_source 0 PWL(0 {vdd}
+                 101.300n {vdd}  101.350n 0
+                 176.300n 0      176.350n {vdd}
+                 178.800n {vdd}  178.850n 0
+                 216.300n 0      216.350n {vdd}
+                 226.300n {vdd}  226.350n 0
+                 276.300n 0      276.350n {vdd}
+                 283.800n {vdd}  283.850n 0
+                 311.300n 0      311.350n {vdd}
+                 376.300n {vdd}  376.350n 0)
Rlo2   lo2_source lo2 1k
Clo2   lo2 0 5f

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------

Abridge_in  [clk_g en fdr_en hi lo lo1 lo2]
+           [d_clk_g d_en d_fdr_en d_hi d_lo d_lo1 d_lo2] controller_in
Acontroller [d_clk_g d_en d_fdr_en d_hi d_lo d_lo1 d_lo2]
+           [d_on23 d_on22 d_on21 d_on20 d_on19 d_on18 d_on17 d_on16 d_on15 d_on14 d_on13 d_on12
+            d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0] controller_core
Abridge_out [d_on23 d_on22 d_on21 d_on20 d_on19 d_on18 d_on17 d_on16 d_on15 d_on14 d_on13 d_on12
+            d_on11 d_on10 d_on9 d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0]
+           [on23 on22 on21 on20 on19 on18 on17 on16 on15 on14 on13 on12
+            on11 on10 on9 on8 on7 on6 on5 on4 on3 on2 on1 on0] controller_out

* Bridge figures come from the typical standard-cell Liberty (1.2 V, 25 C).
* The d_cosim delay is the sg13g2_dfrbp_1 clock-to-Q at 20 fF less half the
* output ramp, so each on node crosses vdd/2 at the Liberty clock-to-Q.
.model controller_in   adc_bridge in_low={vdd*0.5} in_high={vdd*0.5}
+                      rise_delay=149p fall_delay=142p
.model controller_core d_cosim    simulation="build/rtl/controller_cosim.so" delay=200p
.model controller_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd*0.5}
+                      t_rise=151p t_fall=116p

* switch cell inputs
Con0   on0   0 20f
Con1   on1   0 20f
Con2   on2   0 20f
Con3   on3   0 20f
Con4   on4   0 20f
Con5   on5   0 20f
Con6   on6   0 20f
Con7   on7   0 20f
Con8   on8   0 20f
Con9   on9   0 20f
Con10  on10  0 20f
Con11  on11  0 20f
Con12  on12  0 20f
Con13  on13  0 20f
Con14  on14  0 20f
Con15  on15  0 20f
Con16  on16  0 20f
Con17  on17  0 20f
Con18  on18  0 20f
Con19  on19  0 20f
Con20  on20  0 20f
Con21  on21  0 20f
Con22  on22  0 20f
Con23  on23  0 20f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

Bcode code 0 V=(v(on0) + v(on1) + v(on2) + v(on3) + v(on4) + v(on5) + v(on6) + v(on7)
+ + v(on8) + v(on9) + v(on10) + v(on11) + v(on12) + v(on13) + v(on14) + v(on15)
+ + v(on16) + v(on17) + v(on18) + v(on19) + v(on20) + v(on21) + v(on22) + v(on23))/{vdd}

* wake ramp and the one-switch rate
* The code is 0 at edge 105, lo is high from 106 to 114 and fdr_en is low
* from 108, so only the one-switch rule adds, at 107 and N_I edges later.
.meas tran first_on    TRIG v(en) VAL={vdd*0.5} RISE=1 TARG v(code) VAL=0.5 RISE=1
.meas tran ramp_step   TRIG v(code) VAL=1.5 RISE=1 TARG v(code) VAL=2.5 RISE=1
.meas tran one_step    TRIG v(code) VAL=0.5 RISE=1 TD={after(105)}
+                      TARG v(code) VAL=1.5 RISE=1 TD={after(105)}

* bit order, bits on both sides of the code at edges 68 and 89
.meas tran on0_68      FIND v(on0)  AT={after(68)}
.meas tran on7_68      FIND v(on7)  AT={after(68)}
.meas tran on8_68      FIND v(on8)  AT={after(68)}
.meas tran on23_68     FIND v(on23) AT={after(68)}
.meas tran on12_89     FIND v(on12) AT={after(89)}
.meas tran on13_89     FIND v(on13) AT={after(89)}
.meas tran on19_89     FIND v(on19) AT={after(89)}
.meas tran on20_89     FIND v(on20) AT={after(89)}

* moves at chosen edges
.meas tran code68      FIND v(code) AT={after(68)}
.meas tran code69      FIND v(code) AT={after(69)}
.meas tran code70      FIND v(code) AT={after(70)}
.meas tran code73      FIND v(code) AT={after(73)}
.meas tran code74      FIND v(code) AT={after(74)}
.meas tran code76      FIND v(code) AT={after(76)}
.meas tran code77      FIND v(code) AT={after(77)}
.meas tran code79      FIND v(code) AT={after(79)}
.meas tran code80      FIND v(code) AT={after(80)}
.meas tran code85      FIND v(code) AT={after(85)}
.meas tran code86      FIND v(code) AT={after(86)}
.meas tran code87      FIND v(code) AT={after(87)}
.meas tran code91      FIND v(code) AT={after(91)}
.meas tran code92      FIND v(code) AT={after(92)}
.meas tran code93      FIND v(code) AT={after(93)}
.meas tran code109     FIND v(code) AT={after(109)}
.meas tran code110     FIND v(code) AT={after(110)}
.meas tran code111     FIND v(code) AT={after(111)}
.meas tran code114     FIND v(code) AT={after(114)}
.meas tran code115     FIND v(code) AT={after(115)}
.meas tran code116     FIND v(code) AT={after(116)}
.meas tran code158     FIND v(code) AT={after(158)}
.meas tran code159     FIND v(code) AT={after(159)}

.meas tran exit_lo1_jump     PARAM='code69-code68'
.meas tran exit_guard_jump   PARAM='code70-code69'
.meas tran lo1_spent_jump    PARAM='code74-code73'
.meas tran back_jump         PARAM='code77-code76'
.meas tran lo1_rearm_jump    PARAM='code80-code79'
.meas tran lo2_jump          PARAM='code86-code85'
.meas tran lo2_guard_jump    PARAM='code87-code86'
.meas tran hi_jump           PARAM='code92-code91'
.meas tran hi_guard_jump     PARAM='code93-code92'
.meas tran fdr_off_lo2_jump  PARAM='code110-code109'
.meas tran fdr_off_lo2_next  PARAM='code111-code110'
.meas tran fdr_off_hi_jump   PARAM='code115-code114'
.meas tran fdr_off_hi_next   PARAM='code116-code115'
.meas tran exit_hi_jump      PARAM='code159-code158'

* asynchronous clear and second wake
.meas tran reset_code        FIND v(code) AT={edge0 + 120*period + 1.8n}
.meas tran rewake_first_on   TRIG v(en) VAL={vdd*0.5} RISE=2
+                            TARG v(code) VAL=0.5 RISE=1 TD={edge0 + 122*period}

.control
set num_threads=1
tran 25p 415n 0 25p

* per-edge trace, inputs at the capture edge and code 1 ns later
let edge = 0
while edge <= 164
  let t_capture = 3.025e-9 + 2.5e-9*edge
  let t_settled = t_capture + 1e-9
  meas tran trace_en   FIND v(en)     AT=$&t_capture
  meas tran trace_fdr  FIND v(fdr_en) AT=$&t_capture
  meas tran trace_hi   FIND v(hi)     AT=$&t_capture
  meas tran trace_lo   FIND v(lo)     AT=$&t_capture
  meas tran trace_lo1  FIND v(lo1)    AT=$&t_capture
  meas tran trace_lo2  FIND v(lo2)    AT=$&t_capture
  meas tran trace_code FIND v(code)   AT=$&t_settled
  echo "trace $&edge $&trace_en $&trace_fdr $&trace_hi $&trace_lo $&trace_lo1 $&trace_lo2 $&trace_code"
  let edge = edge + 1
end
quit
.endc

.end
