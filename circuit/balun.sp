* ----------------------------------------------------------------------------
* balun.sp    Active balun and 50 ohm output stage
* ----------------------------------------------------------------------------

.subckt balun vcc vr gnd ib in_p in_n rfout

* ---- input pair -------------------------------------------------------------

* 1.75 mA a side
xqin_p    coll_p  in_p    emit_p  gnd  npn13G2  Nx=2
xqin_n    coll_n  in_n    emit_n  gnd  npn13G2  Nx=2

* 200 ohm loads, equal for equal input capacitance
xrcoll_p  vr      coll_p  gnd  rppd  w=2u  l=1.273u
xrcoll_n  vr      coll_n  gnd  rppd  w=2u  l=1.273u

* 926 ohm tails, 135 ohm degeneration
xrtail_p  emit_p  gnd     gnd  rppd  w=1u  l=3.312u
xrtail_n  emit_n  gnd     gnd  rppd  w=1u  l=3.312u
xrdegen   emit_p  emit_n  gnd  rppd  w=2u  l=0.772u

* 0.7 mA follower drives the coupling capacitor. Its collector sits 0.23 V
* below VR on a decoupled node to hold Vce under 1.5 V when cold.
xqfollow  supply_fol  coll_p  drive   gnd  npn13G2  Nx=1
xrfol_c   vr      supply_fol  gnd  rppd  w=1u  l=1.006u
xcfol     supply_fol  gnd     cap_cmim  w=26u  l=26u
xrfollow  drive   gnd     gnd  rppd  w=1u  l=8.241u

* ---- output bias ------------------------------------------------------------

* reference diode, 0.29 V across 1.6 kohm
xqref     ib      ib      emit_ref  gnd  npn13G2  Nx=1
xrref     emit_ref  gnd   gnd  rppd  w=1u  l=5.920u

* 3 kohm base feed
xrbase    ib      base_out  gnd  rppd  w=1u  l=11.337u

* 2 pF coupling
xccouple  drive   base_out  cap_cmim  w=36u  l=36u

* ---- output stage -----------------------------------------------------------

* 7 mA a half, 25 ohm ballast each
xqout1    coll_out  base_out  emit_out1  gnd  npn13G2  Nx=8
xqout2    coll_out  base_out  emit_out2  gnd  npn13G2  Nx=8
xrout1    emit_out1  gnd  gnd  rppd  w=10u  l=0.681u
xrout2    emit_out2  gnd  gnd  rppd  w=10u  l=0.681u

* 14 mA cascode
xmcasc    rfout   gate    coll_out  gnd  sg13_hv_nmos  w=300u  l=0.45u  ng=30
+         as=60p  ad=57p  ps=332u  pd=311.4u

* 50 ohm back-termination
xrterm    vcc     rfout   gnd  rppd  w=20u  l=3.578u

* The gate sits at 2.3 V from VR. The 1.2 kohm bleed keeps about 0.8 mA in
* the cascode when the output stage is cut off by a large signal or by a
* missing ib, so its source, the output collector, stays below 1.5 V.
xrgate_t  vr      gate    gnd  rppd  w=1u    l=17.141u
xrgate_b  gate    gnd     gnd  rppd  w=0.5u  l=44.489u
xcgate    gate    gnd     cap_cmim  w=36u  l=36u
xrbleed   coll_out  gnd   gnd  rppd  w=1u  l=4.372u

* ---- wire loads -------------------------------------------------------------

xw_coll_p   coll_p    gnd  cparasitic  c=10f
xw_drive    drive     gnd  cparasitic  c=10f
xw_supply   supply_fol  gnd  cparasitic  c=10f
xw_base_out base_out  gnd  cparasitic  c=20f
xw_coll_out coll_out  gnd  cparasitic  c=20f
xw_rfout    rfout     gnd  cparasitic  c=50f

.ends balun
