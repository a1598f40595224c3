haute-quad trim_por: reset pulse of the trim register on vddl ramps and a dip
* ----------------------------------------------------------------------------
* trim_por.sp    Power-on reset on ramps and a brown-out
* ----------------------------------------------------------------------------

.include circuit/trim_por.sp

* Three copies run side by side, each on its own vddl: a 1 us ramp, a 1 ms
* ramp, and a dip to 0.5 V after a 1 us ramp. trim_rstn is held high, so
* por_n alone resets the register.
.param tdelay=100n
.param dipstart=50u dipfall=1u diphold=10u diprise=1u diplevel=0.5
.param tstop=1.1m maxstep=50n
.csparam tstop_v={tstop}
.csparam tmax={maxstep}

* ---- supplies ---------------------------------------------------------------

vfast     vddl_fast 0         dc {vdd_logic} pwl(0 0 {tdelay} 0 {tdelay+1u} {vdd_logic})
vslow     vddl_slow 0         dc {vdd_logic} pwl(0 0 {tdelay} 0 {tdelay+1m} {vdd_logic})
vdip      vddl_dip  0         dc {vdd_logic} pwl(0 0 {tdelay} 0 {tdelay+1u} {vdd_logic}
+                                   {dipstart} {vdd_logic} {dipstart+dipfall} {diplevel}
+                                   {dipstart+dipfall+diphold} {diplevel}
+                                   {dipstart+dipfall+diphold+diprise} {vdd_logic})

* ---- power-on resets ----------------------------------------------------------

xpor_fast vddl_fast 0 vddl_fast por_fast trim_por
xpor_slow vddl_slow 0 vddl_slow por_slow trim_por
xpor_dip  vddl_dip  0 vddl_dip  por_dip  trim_por

* a fourth copy on the 1 us ramp with trim_rstn left open
xpor_open vddl_fast 0 rstn_open por_open trim_por

* Each output drives input A of the register's sg13g2_and2_1 reset gate,
* whose two gates are placed here as the kit's cell netlist sizes them.
xmn_fast  0         por_fast  0         0         sg13_lv_nmos  w=0.64u  l=0.13u  ng=1  as=0.2176p  ad=0.2176p  ps=1.96u  pd=1.96u
xmp_fast  vddl_fast por_fast  vddl_fast vddl_fast sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
xmn_slow  0         por_slow  0         0         sg13_lv_nmos  w=0.64u  l=0.13u  ng=1  as=0.2176p  ad=0.2176p  ps=1.96u  pd=1.96u
xmp_slow  vddl_slow por_slow  vddl_slow vddl_slow sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
xmn_dip   0         por_dip   0         0         sg13_lv_nmos  w=0.64u  l=0.13u  ng=1  as=0.2176p  ad=0.2176p  ps=1.96u  pd=1.96u
xmp_dip   vddl_dip  por_dip   vddl_dip  vddl_dip  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u

* the open trim_rstn drives input B of the same gate
xmn_open  0         rstn_open 0         0         sg13_lv_nmos  w=0.64u  l=0.13u  ng=1  as=0.2176p  ad=0.2176p  ps=1.96u  pd=1.96u
xmp_open  vddl_fast rstn_open vddl_fast vddl_fast sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u

.control
set num_threads=1
option method=gear reltol=1e-4

* unpowered start, every node at 0 V
save v(vddl_fast) v(por_fast) v(vddl_slow) v(por_slow) v(vddl_dip) v(por_dip) v(rstn_open)
tran 1n $&tstop_v 0 $&tmax uic
write trim_por.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
