* ----------------------------------------------------------------------------
* bias.sp    PTAT and constant bias currents, references
* ----------------------------------------------------------------------------

* Two loops are opened so that the stability bench can insert its probes: the
* PTAT core between the mirror's drive node and its gate line, and the vcm
* regulator between its divider tap and the transistor's base. The bias cell
* ties both pairs.
.subckt bias_loop vcc gnd iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal ib_trim
+ pgate_drive pgate vcm_tap vcm_base

* ---- PTAT core --------------------------------------------------------------

* Design ratio ptat_ratio = (V(ptat_hi) - V(ptat_lo)) / ((k T / q) ln 8). The
* core runs 20 uA per side at 27 C, and both sides see Vbc = 0, so the model's
* emission coefficient (1.018) and self-heating set the only departure from 1.

* 20 uA mirror, 10/2 unit
xmp_left   mid_left   pgate      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmp_right  mid_right  pgate      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
* cascodes, 10/1 unit
xmc_left   base       pcasc      mid_left   vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_right  pgate_drive pcasc     mid_right  vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* Q1 is diode-connected, so its collector stays at one Vbe without a cascode.
xq1        base       base       ptat_lo    gnd        npn13G2       Nx=1

* collector held at the base level
xmn_right  pgate_drive ncasc     coll8      gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* emitter ratio 8, repeated units
xq8_1      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_2      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_3      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_4      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_5      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_6      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_7      coll8      base       ptat_hi    gnd        npn13G2       Nx=1
xq8_8      coll8      base       ptat_hi    gnd        npn13G2       Nx=1

* delta-Vbe over 2.7 kohm
xr_ptat    ptat_hi    ptat_lo    gnd                   rppd          w=1u  l=10.3u
* common return, keeps ptat_lo off ground
xr_common  ptat_lo    gnd        gnd                   rppd          w=1u  l=4u

* ---- cascode gates ----------------------------------------------------------

* The NMOS cascode gate comes from a replica of Q1 with a diode-connected
* NMOS on top. It is kept out of the core's own branches because a diode
* stack there left the operating point unsolvable at the slow corner.
xmp_repl   mid_repl   pgate      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_repl   ncasc      pcasc      mid_repl   vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmn_repl   ncasc      ncasc      replica    gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xq_repl    replica    replica    ptat_lo    gnd        npn13G2       Nx=1

* PTAT sink reference, 20 uA
xmp_sink   mid_sink   pgate      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_sink   ptat_sink  pcasc      mid_sink   vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmn_sink   ptat_sink  ptat_sink  gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* PMOS cascode gate, 10 uA into a 2.5/2 diode
xmp_casc   pcasc      pcasc      vcc        vcc        sg13_hv_pmos  w=2.5u   l=2u    ng=1   as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xmn_casc   mid_casc   ptat_sink  gnd        gnd        sg13_hv_nmos  w=5u     l=2u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
xmc_casc   pcasc      ncasc      mid_casc   gnd        sg13_hv_nmos  w=5u     l=1u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u

* Decoupling keeps signal picked up at the consumers' reference nodes, through
* the output cascodes, off the shared gate lines.
xc_pgate   vcc        pgate                            cap_cmim      w=26u  l=26u
xc_pcasc   vcc        pcasc                            cap_cmim      w=26u  l=26u
xc_ncasc   ncasc      gnd                              cap_cmim      w=26u  l=26u

* ---- start-up ---------------------------------------------------------------

* The pull-up is short enough that its channel charge cannot drag the node
* below ground on a 100 ns supply ramp. The capacitor lifts the node with VCC.
xmp_start  startup    gnd        vcc        vcc        sg13_hv_pmos  w=0.3u   l=20u   ng=1   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xc_start   vcc        startup                          cap_cmim      w=14u  l=14u
* sense at half the sink current
xmn_sense  startup    ptat_sink  gnd        gnd        sg13_hv_nmos  w=5u     l=2u    ng=1   as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
* weak kick on both PMOS gates
xmn_kick   pgate      startup    gnd        gnd        sg13_hv_nmos  w=0.5u   l=10u   ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmn_kickc  pcasc      startup    gnd        gnd        sg13_hv_nmos  w=0.5u   l=10u   ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ---- reference current ------------------------------------------------------

* iref pin near 0.9 V at 100 uA
xmn_iref   iref       iref       gnd        gnd        sg13_hv_nmos  w=50u    l=2u    ng=1   as=17p     ad=17p     ps=100.7u  pd=100.7u

* 20 uA copies, cascoded
xmn_const  mid_const  iref       gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_const  sum_gate   ncasc      mid_const  gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmn_rail   mid_rail   iref       gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_rail   rail_gate  ncasc      mid_rail   gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* 20 uA PTAT into the same sum
xmn_ptat   mid_ptat   ptat_sink  gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_ptat   sum_gate   ncasc      mid_ptat   gnd        sg13_hv_nmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* ---- output currents --------------------------------------------------------

* 40 uA sum, two units
xmp_sum    mid_sum    sum_gate   vcc        vcc        sg13_hv_pmos  w=20u    l=2u    ng=2   as=6.8p    ad=3.8p    ps=41.36u  pd=20.76u
xmc_sum    sum_gate   pcasc      mid_sum    vcc        sg13_hv_pmos  w=20u    l=1u    ng=2   as=6.8p    ad=3.8p    ps=41.36u  pd=20.76u

* gate line decoupling, 1 pF
xc_sum     vcc        sum_gate                         cap_cmim      w=26u  l=26u

* 200 uA each, ten units
xmp_buf    mid_buf    sum_gate   vcc        vcc        sg13_hv_pmos  w=100u   l=2u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmc_buf    ib_buf     pcasc      mid_buf    vcc        sg13_hv_pmos  w=100u   l=1u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmp_limi   mid_limi   sum_gate   vcc        vcc        sg13_hv_pmos  w=100u   l=2u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmc_limi   ib_limi    pcasc      mid_limi   vcc        sg13_hv_pmos  w=100u   l=1u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmp_limq   mid_limq   sum_gate   vcc        vcc        sg13_hv_pmos  w=100u   l=2u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmc_limq   ib_limq    pcasc      mid_limq   vcc        sg13_hv_pmos  w=100u   l=1u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmp_bal    mid_bal    sum_gate   vcc        vcc        sg13_hv_pmos  w=100u   l=2u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u
xmc_bal    ib_bal     pcasc      mid_bal    vcc        sg13_hv_pmos  w=100u   l=1u    ng=10  as=22p     ad=19p     ps=124.4u  pd=103.8u

* rail current, 20 uA from iref alone
xmp_rref   mid_rref   rail_gate  vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_rref   rail_gate  pcasc      mid_rref   vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmp_rout   mid_rout   rail_gate  vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_rout   ib_rail    pcasc      mid_rout   vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u

* trim DAC reference, 12 uA PTAT, so that its unit follows delta-Vbe over rppd
xmp_trim   mid_trim   pgate      vcc        vcc        sg13_hv_pmos  w=6u     l=2u    ng=1   as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
xmc_trim   ib_trim    pcasc      mid_trim   vcc        sg13_hv_pmos  w=6u     l=1u    ng=1   as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u

* ---- rail reference ---------------------------------------------------------

* 20 uA PTAT
xmp_vref   mid_vref   pgate      vcc        vcc        sg13_hv_pmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xmc_vref   vref       pcasc      mid_vref   vcc        sg13_hv_pmos  w=10u    l=1u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
* PTAT drop for zero slope
xr_vref    vref       vref_diode gnd                   rppd          w=1u  l=56u
* diode-connected, collector at one Vbe
xq_vref    vref_diode vref_diode gnd        gnd        npn13G2       Nx=1
xc_vref    vref       gnd                              cap_cmim      w=20u  l=20u

* ---- baseband common mode ---------------------------------------------------

* Shunt regulator, vcm = (1 + Ra/Rb) Vbe + Ra Isink, flat at 1.5 V. Its
* output resistance is near 1 kohm.

* 80 uA PTAT feed
xmp_vcm    mid_vcm    pgate      vcc        vcc        sg13_hv_pmos  w=40u    l=2u    ng=4   as=10.6p   ad=7.6p    ps=62.12u  pd=41.52u
xmc_vcm    vcm        pcasc      mid_vcm    vcc        sg13_hv_pmos  w=40u    l=1u    ng=4   as=10.6p   ad=7.6p    ps=62.12u  pd=41.52u
* collector held at the base level
xmn_vcm    vcm        ncasc      vcm_coll   gnd        sg13_hv_nmos  w=20u    l=1u    ng=2   as=6.8p    ad=3.8p    ps=41.36u  pd=20.76u
xq_vcm     vcm_coll   vcm_base   gnd        gnd        npn13G2       Nx=2
* Ra 21 kohm, Rb 47 kohm
xr_vcm_a   vcm        vcm_tap    gnd                   rppd          w=0.5u  l=40u
xr_vcm_b   vcm_tap    gnd        gnd                   rppd          w=0.5u  l=90u
* 20 uA PTAT sink
xmn_vcm_s  vcm_tap    ptat_sink  gnd        gnd        sg13_hv_nmos  w=10u    l=2u    ng=1   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xc_vcm     vcm        gnd                              cap_cmim      w=40u  l=40u

* ---- wire loads -------------------------------------------------------------

xw_vref    vref       gnd                              cparasitic    c=20f
xw_vcm     vcm        gnd                              cparasitic    c=40f
xw_rail    ib_rail    gnd                              cparasitic    c=20f
xw_buf     ib_buf     gnd                              cparasitic    c=20f
xw_limi    ib_limi    gnd                              cparasitic    c=20f
xw_limq    ib_limq    gnd                              cparasitic    c=20f
xw_bal     ib_bal     gnd                              cparasitic    c=20f
xw_trim    ib_trim    gnd                              cparasitic    c=20f

.ends bias_loop

.subckt bias vcc gnd iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal ib_trim
xloops     vcc gnd iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal ib_trim
+ pgate pgate vcm_base vcm_base bias_loop
.ends bias
