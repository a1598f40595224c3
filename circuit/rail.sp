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
* inverter
xmp_inv    enable     disable    vcc        vcc        sg13_hv_pmos  w=1u     l=0.4u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmn_inv    enable     disable    gnd        gnd        sg13_hv_nmos  w=1u     l=0.45u ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---- soft start -------------------------------------------------------------

* RC from the enable node, tau = 31 us, so VR rises at 0.45 V/us or less and
* is within 10 % of 2.75 V some 10 us after enable. An integrating current
* source here left a node with no DC path, and the whole chain then found no
* operating point at the slow corner.
xr_soft    enable     soft       gnd                   rppd          w=0.5u  l=1000u
xc_soft    soft       gnd                              cap_cmim      w=200u  l=200u
* reset while disabled
xmn_reset  soft       disable    gnd        gnd        sg13_hv_nmos  w=1u     l=1u    ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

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
xmn_out    pass_gate  side_fb    gnd        gnd        sg13_hv_nmos  w=5u     l=3u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
xmn_fold   fold       side_ref   gnd        gnd        sg13_hv_nmos  w=5u     l=3u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
xmp_fold   fold       fold       vcc        vcc        sg13_hv_pmos  w=10u    l=3u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmp_out    pass_gate  fold       vcc        vcc        sg13_hv_pmos  w=10u    l=3u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* holds the pass device off while disabled
xmp_off    pass_gate  enable     vcc        vcc        sg13_hv_pmos  w=40u    l=0.4u  ng=4   as=10.6p   ad=7.6p    ps=62.12u  pd=41.52u

* ---- pass device ------------------------------------------------------------

* 55 mA within 0.25 V at 3.0 V, ss and -40 C or ff and 105 C, with margin
xmp_pass   vr         pass_gate  vcc        vcc        sg13_hv_pmos  w=2000u  l=0.4u  ng=100 as=386p    ad=380p    ps=2079u   pd=2038u

* 15 pF Miller capacitor, 0.5 kohm zero
xc_miller  pass_gate  miller                           cap_cmim      w=100u  l=100u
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

.ends rail_loop

.subckt rail vcc gnd vref ib vr
xloop      vcc        gnd        vref       ib         vr         fb         fb         rail_loop
.ends rail
