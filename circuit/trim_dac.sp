* ----------------------------------------------------------------------------
* trim_dac.sp    Feedthrough trim sinks on the Gm collectors
* ----------------------------------------------------------------------------

* ---- one sink array ---------------------------------------------------------

.subckt trim_array gnd mgate cgate out en0 en1 en2 en3 en4

* One cascode serves the whole array, which keeps four cascodes an array out
* of every transistor bench. Its source moves by 0.26 V from code 1 to 31 at
* typical, and the 4 um mirror devices still give steps within 1.2 % of each
* other. ng=2 halves its drain on the collector node, so an array that is off
* adds 3.7 fF to it besides its wire.
xmc        out        cgate      mid        gnd        sg13_hv_nmos  w=8u     l=1u    ng=2   as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u

* binary cells, 1.5 uA a 2/4 finger
xm0        mid        mgate      src0       gnd        sg13_hv_nmos  w=2u     l=4u    ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xm1        mid        mgate      src1       gnd        sg13_hv_nmos  w=4u     l=4u    ng=2   as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u
xm2        mid        mgate      src2       gnd        sg13_hv_nmos  w=8u     l=4u    ng=4   as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u
xm3        mid        mgate      src3       gnd        sg13_hv_nmos  w=16u    l=4u    ng=8   as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u
xm4        mid        mgate      src4       gnd        sg13_hv_nmos  w=32u    l=4u    ng=16  as=6.68p   ad=6.08p   ps=42.68u  pd=38.08u

* Switches, 1/0.3 a finger, scaled with their cell so that every cell drops
* the same millivolts. Their width sets the leakage of an array that is off,
* about 10 nA a micrometre at fast, while the length hardly does.
xs0        src0       en0        gnd        gnd        sg13_lv_nmos  w=1u     l=0.3u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xs1        src1       en1        gnd        gnd        sg13_lv_nmos  w=2u     l=0.3u  ng=2   as=0.68p   ad=0.38p   ps=5.36u   pd=2.76u
xs2        src2       en2        gnd        gnd        sg13_lv_nmos  w=4u     l=0.3u  ng=4   as=1.06p   ad=0.76p   ps=8.12u   pd=5.52u
xs3        src3       en3        gnd        gnd        sg13_lv_nmos  w=8u     l=0.3u  ng=8   as=1.82p   ad=1.52p   ps=13.64u  pd=11.04u
xs4        src4       en4        gnd        gnd        sg13_lv_nmos  w=16u    l=0.3u  ng=16  as=3.34p   ad=3.04p   ps=24.68u  pd=22.08u

.ends trim_array

* ---- four arrays and their reference ----------------------------------------

.subckt trim_dac gnd ib_trim coll_ip coll_in coll_qp coll_qn
+ en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+ en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4

* 12 uA PTAT into eight unit fingers, under a cascode diode whose drain is
* the cascode gate line. The reference has no replica switch. With vdd_logic
* absent its gate would be low, and the diode's source would then rise to
* near VCC on a thin-oxide drain.
xmc_ref    ib_trim    ib_trim    mgate      gnd        sg13_hv_nmos  w=8u     l=1u    ng=2   as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u
xm_ref     mgate      mgate      gnd        gnd        sg13_hv_nmos  w=16u    l=4u    ng=8   as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u

* The cascode gate line passes every collector node, whose 2 f_LO ripple
* couples in through the cascodes' overlap, so it is decoupled by some 150 fF.
xc_cgate   ib_trim    gnd                              cap_cmim      w=10u  l=10u

* one array a Gm collector, en0 the 1.5 uA cell
xarr_ip    gnd mgate ib_trim coll_ip en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 trim_array
xarr_in    gnd mgate ib_trim coll_in en_in0 en_in1 en_in2 en_in3 en_in4 trim_array
xarr_qp    gnd mgate ib_trim coll_qp en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 trim_array
xarr_qn    gnd mgate ib_trim coll_qn en_qn0 en_qn1 en_qn2 en_qn3 en_qn4 trim_array

* ---- wire loads -------------------------------------------------------------

xw_ip      coll_ip    gnd                              cparasitic    c=5f
xw_in      coll_in    gnd                              cparasitic    c=5f
xw_qp      coll_qp    gnd                              cparasitic    c=5f
xw_qn      coll_qn    gnd                              cparasitic    c=5f
xw_mgate   mgate      gnd                              cparasitic    c=10f
xw_cgate   ib_trim    gnd                              cparasitic    c=10f

.ends trim_dac
