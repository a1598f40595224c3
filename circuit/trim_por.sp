* ----------------------------------------------------------------------------
* trim_por.sp    Power-on reset of the trim register on vddl
* ----------------------------------------------------------------------------

.subckt trim_por vddl gnd trim_rstn por_n

* ---- trim_rstn pull-down ----------------------------------------------------

* Holds an open trim_rstn pin low, so a part whose host never drives the pin
* stays in reset. About 1 uA while a host holds the pin high.
xmn_pull   trim_rstn  vddl       gnd        gnd        sg13_lv_nmos  w=0.15u  l=20u   ng=1   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u

* ---- supply detector --------------------------------------------------------

* The sensing device is thick-oxide. A thin-oxide threshold spans 0.06 to
* 0.30 V over the corners, too low and too wide to place a 0.9 V trip point,
* while this one trips at 0.83 to 0.97 V. Its gate is vddl itself.
xmn_det    det_b      vddl       gnd        gnd        sg13_hv_nmos  w=1u     l=1u    ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* The strong load is on only while por_n is low, so once released the
* detector holds until vddl falls to 0.53 to 0.75 V. The weak hold is 0.2/1.5
* and the strong load 1/4, which set those two trip points.
xmp_hold   det_b      gnd        vddl       vddl       sg13_lv_pmos  w=0.2u   l=1.5u  ng=1   as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u
xmp_load   det_b      por_n      vddl       vddl       sg13_lv_pmos  w=1u     l=4u    ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* inverter, the input devices of the kit's sg13g2_and2_1
xmp_det    det        det_b      vddl       vddl       sg13_lv_pmos  w=0.84u  l=0.13u ng=1   as=0.2856p ad=0.2856p ps=2.36u   pd=2.36u
xmn_det_i  det        det_b      gnd        gnd        sg13_lv_nmos  w=0.64u  l=0.13u ng=1   as=0.2176p ad=0.2176p ps=1.96u   pd=1.96u

* ---- delay ------------------------------------------------------------------

* The timer capacitor hangs from vddl, so an unpowered start finds the timer
* at vddl, which is the reset state. The reset device is wide to empty the
* capacitor within a 1 us dip.
xc_timer   vddl       timer                            cap_cmim      w=30u  l=30u
xmp_reset  timer      det        vddl       vddl       sg13_lv_pmos  w=2u     l=0.13u ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
* about 0.4 uA, 1.5 us to half of vddl
xmn_delay  timer      det        gnd        gnd        sg13_lv_nmos  w=0.15u  l=40u   ng=1   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u

* ---- output -----------------------------------------------------------------

* sized as the detector's inverter
xmp_out    por_n      timer      vddl       vddl       sg13_lv_pmos  w=0.84u  l=0.13u ng=1   as=0.2856p ad=0.2856p ps=2.36u   pd=2.36u
xmn_out    por_n      timer      gnd        gnd        sg13_lv_nmos  w=0.64u  l=0.13u ng=1   as=0.2176p ad=0.2176p ps=1.96u   pd=1.96u

* ---- wire loads -------------------------------------------------------------

xw_por     por_n      gnd                              cparasitic    c=10f

.ends trim_por
