* ----------------------------------------------------------------------------
* rail.sp    2.75 V regulator for the bipolar blocks
* ----------------------------------------------------------------------------

* The loop is opened between fb_out (divider tap) and fb_in (amplifier input)
* so that the stability bench can insert its probe. The rail cell ties them.
.subckt rail_loop vcc gnd vref ib vr fb_out fb_in

* ---- bias and enable --------------------------------------------------------

* ib pin near 0.9 V at 20 uA
xmn_ib     ib         ib         gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* amplifier bias, only with ib and vref
xmn_bias   mid_bias   ib         gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmn_biasv  pbias      vref       mid_bias   gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmp_bias   pbias      pbias      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* The disable node is high unless both ib and vref are present. The capacitor
* carries it up with VCC on a fast ramp, before any bias exists.
xmn_en     mid_en     ib         gnd        gnd        sg13_hv_nmos  w=2.5u   l=2u    ng=1   as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmn_env    disable    vref       mid_en     gnd        sg13_hv_nmos  w=2.5u   l=1u    ng=1   as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmp_dis    disable    gnd        vcc        vcc        sg13_hv_pmos  w=0.3u   l=20u   ng=1   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xc_dis     vcc        disable                          cap_cmim      w=14u  l=14u
* Below the lockout this pull-up overrides the few microamperes of the enable
* pair. A lockout gate in series with the pair as well left the whole chain
* with no operating point at tt, -40 C and 3.6 V.
xmp_uvoff  disable    supply_ok  vcc        vcc        sg13_hv_pmos  w=1u     l=0.4u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* inverter
xmp_inv    enable     disable    vcc        vcc        sg13_hv_pmos  w=1u     l=0.4u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmn_inv    enable     disable    gnd        gnd        sg13_hv_nmos  w=1u     l=0.45u ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---- undervoltage lockout ---------------------------------------------------

* A supply dip that leaves the rail in dropout would otherwise end with the
* pass device fully on and VR following VCC back up. Below 2.70 to 2.80 V,
* by corner, the rail is disabled, which discharges the soft start, so VR
* comes back at the soft start's pace.
* divider, 11 uA at 3.3 V
xr_uv_top  vcc        uv_tap     gnd                   rppd          w=1u  l=677u
xr_uv_bot  uv_tap     gnd        gnd                   rppd          w=1u  l=424u

* Comparator against vref, 5 uA tail, supply_ok high above the threshold. Its
* load is a resistor, not a mirror. With a mirror's gain, or with hysteresis,
* the whole chain found no operating point at some corners.
xmn_uvtail uv_tail    ib         gnd        gnd        sg13_hv_nmos  w=2.5u   l=2u    ng=1   as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmn_uvin   vcc        uv_tap     uv_tail    gnd        sg13_hv_nmos  w=5u     l=1u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
xmn_uvref  supply_ok  vref       uv_tail    gnd        sg13_hv_nmos  w=5u     l=1u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
* 300 kohm, 1.5 V drop at the full tail
xr_uvload  vcc        supply_ok  gnd                   rppd          w=0.5u  l=577u

* ---- dropout detector -------------------------------------------------------

* In a dip that ends above the lockout the rail drops out and the amplifier
* pulls the pass gate to ground. A small copy of the pass device then carries
* more than the 1 uA reference, and the rail is disabled until the gate is
* back up, so it never recovers from a fully-on pass device. In regulation
* the pass device needs at most 1.73 V of Vsg (ss, 105 C, 3.0 V), where the
* copy stays well under 1 uA.
xmp_det    det_d      pass_gate  vcc        vcc        sg13_hv_pmos  w=0.3u   l=10u   ng=1   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xmn_detd   det_d      det_d      gnd        gnd        sg13_hv_nmos  w=1u     l=2u    ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmn_detm   det_n      det_d      gnd        gnd        sg13_hv_nmos  w=1u     l=2u    ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmp_detl   det_n      pbias      vcc        vcc        sg13_hv_pmos  w=0.5u   l=2u    ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmp_detoff disable    det_n      vcc        vcc        sg13_hv_pmos  w=1u     l=0.4u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---- soft start -------------------------------------------------------------

* RC from the enable node, tau = 31 us, so VR rises at 0.45 V/us or less and
* is within 10 % of 2.75 V some 10 us after enable. An integrating current
* source here left a node with no DC path, and the whole chain then found no
* operating point at the slow corner.
xr_soft    enable     soft       gnd                   rppd          w=0.5u  l=1000u
xc_soft    soft       gnd                              cap_cmim      w=200u  l=200u
* reset while disabled, wide enough to empty the soft start within a 2 us dip
xmn_reset  soft       disable    gnd        gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* ---- error amplifier --------------------------------------------------------

* 20 uA tail
xmp_tail   tail       pbias      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* The reference side has two inputs, and the lower of soft and vref wins.
xmp_fb     side_fb    fb_in      tail       vcc        sg13_hv_pmos  w=20u    l=1u    ng=1   as=6.8p    ad=6.8p    ps=40.68u  pd=40.68u
xmp_soft_i side_ref   soft       tail       vcc        sg13_hv_pmos  w=20u    l=1u    ng=1   as=6.8p    ad=6.8p    ps=40.68u  pd=40.68u
xmp_ref    side_ref   vref       tail       vcc        sg13_hv_pmos  w=20u    l=1u    ng=1   as=6.8p    ad=6.8p    ps=40.68u  pd=40.68u

* long mirrors, for gain
xmn_fbd    side_fb    side_fb    gnd        gnd        sg13_hv_nmos  w=5u     l=3u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
xmn_refd   side_ref   side_ref   gnd        gnd        sg13_hv_nmos  w=5u     l=3u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
* output branch at 1.5 times the pair's share, for slew on a supply step
xmn_out    casc       side_fb    gnd        gnd        sg13_hv_nmos  w=7.5u   l=3u    ng=1   as=2.55p   ad=2.55p   ps=15.68u  pd=15.68u
xmn_fold   fold       side_ref   gnd        gnd        sg13_hv_nmos  w=5u     l=3u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
xmp_fold   fold       fold       vcc        vcc        sg13_hv_pmos  w=10u    l=3u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmp_out    pass_gate  fold       vcc        vcc        sg13_hv_pmos  w=15u    l=3u    ng=1   as=5.1p    ad=5.1p    ps=30.68u  pd=30.68u

* The compensation capacitor returns to the cascode's source rather than to
* the pass gate. The gate then carries only the pass device's own capacitance,
* mostly to VCC, so it moves with a supply step and the 15 uA of the output
* branch slews it in tens of nanoseconds. Twice that current cut the gain
* margin of the unloaded rail to 11.6 dB at slow.
xmn_casc   pass_gate  vcasc      casc       gnd        sg13_hv_nmos  w=10u    l=0.5u  ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
* cascode gate 1.25 V, 5 uA
xmp_cbias  vcasc      pbias      vcc        vcc        sg13_hv_pmos  w=2.5u   l=2u    ng=1   as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmn_cbias  vcasc      vcasc      gnd        gnd        sg13_hv_nmos  w=1u     l=4u    ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* holds the pass device off while disabled
xmp_off    pass_gate  enable     vcc        vcc        sg13_hv_pmos  w=40u    l=0.4u  ng=4   as=10.6p   ad=7.6p    ps=62.12u  pd=41.52u

* ---- pass device ------------------------------------------------------------

* 55 mA within 0.25 V at 3.0 V, ss and -40 C or ff and 105 C, with margin
xmp_pass   vr         pass_gate  vcc        vcc        sg13_hv_pmos  w=2000u  l=0.4u  ng=100 as=386p    ad=380p    ps=2079u   pd=2038u

* 15 pF compensation capacitor into the cascode, 0.5 kohm in series
xc_miller  casc       miller                           cap_cmim      w=100u  l=100u
xr_miller  miller     vr         gnd                   rppd          w=1u  l=2u

* ---- feedback and decoupling ------------------------------------------------

* VR = 2.64 vref, 50 uA
xr_top     vr         fb_out     gnd                   rppd          w=1u  l=131.5u
xr_bottom  fb_out     gnd        gnd                   rppd          w=1u  l=80u

* 100 pF on VR
xc_vr      vr         gnd                              cap_cmim      w=260u  l=260u

* ---- wire loads -------------------------------------------------------------

xw_gate    pass_gate  gnd                              cparasitic    c=50f
xw_fb      fb_out     gnd                              cparasitic    c=10f
xw_casc    casc       gnd                              cparasitic    c=10f
xw_ok      supply_ok  gnd                              cparasitic    c=10f

.ends rail_loop

.subckt rail vcc gnd vref ib vr
xloop      vcc        gnd        vref       ib         vr         fb         fb         rail_loop
.ends rail
