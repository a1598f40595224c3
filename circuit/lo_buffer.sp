* ----------------------------------------------------------------------------
* lo_buffer.sp    LO input termination and emitter followers
* ----------------------------------------------------------------------------

.subckt lo_buffer vr gnd lop lon ib lo_p lo_n

* ---- termination ------------------------------------------------------------

* 50 ohm halves
xrterm_p  lop     tap     gnd  rppd  w=10u  l=1.67u
xrterm_n  lon     tap     gnd  rppd  w=10u  l=1.67u

* The tap is fed from VR through only 100 ohm because it must charge the
* external coupling capacitors (1 nF a side) while VR ramps. The followers
* stay off, with Vce near VR, for as long as the tap lags.
xrtap_hi  vr      tap     gnd  rppd  w=4u   l=1.28u
* tap at 2.70 V
xrtap_lo  tap     gnd     gnd  rppd  w=1u   l=20.7u

* ---- followers --------------------------------------------------------------

* The followers run at 6 mA each because the filter input sinks about 5 mA
* peak at 0 dBm near the top of each band. At 3 mA they cut off on the
* falling half, and the harmonics this adds reach I and Q differently, so
* the limiters turn them into several degrees of phase error.
xqfol_p   vr      lop     lo_p  gnd  npn13G2  Nx=8
xqfol_n   vr      lon     lo_n  gnd  npn13G2  Nx=8

* ---- tails ------------------------------------------------------------------

* hv NMOS tails, no HBT below
* ib reference, about 0.9 V
xmref     ib      ib      gnd   gnd  sg13_hv_nmos  w=20u   l=0.5u  ng=2
+         as=6.8p    ad=3.8p    ps=41.4u   pd=20.8u
* 6 mA, 28 times ib
xmtail_p  lo_p    ib      gnd   gnd  sg13_hv_nmos  w=560u  l=0.5u  ng=56
+         as=109.4p  ad=106.4p  ps=601.9u  pd=581.3u
xmtail_n  lo_n    ib      gnd   gnd  sg13_hv_nmos  w=560u  l=0.5u  ng=56
+         as=109.4p  ad=106.4p  ps=601.9u  pd=581.3u

* ---- wire loads -------------------------------------------------------------

xw_lop    lop     gnd     cparasitic  c=20f
xw_lon    lon     gnd     cparasitic  c=20f
xw_ib     ib      gnd     cparasitic  c=10f

.ends lo_buffer
