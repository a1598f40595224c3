* ----------------------------------------------------------------------------
* mixer.sp    I and Q Gilbert cells on shared loads
* ----------------------------------------------------------------------------

* ---- one Gilbert cell -------------------------------------------------------

.subckt mixer_cell vr gnd vcm bbp bbn lop lon out_p out_n

* 5 kohm to vcm
xrbias_p  bbp     vcm     gnd  rppd  w=1u  l=19.075u
xrbias_n  bbn     vcm     gnd  rppd  w=1u  l=19.075u

* Gm device p, eight instances average the area mismatch
xqgp1     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp2     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp3     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp4     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp5     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp6     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp7     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp8     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1

* Gm device n, eight instances
xqgn1     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn2     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn3     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn4     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn5     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn6     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn7     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn8     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1

* 1.25 mA tails, 1.24 kohm degeneration
xrtail_p  emit_p  gnd     gnd  rppd  w=4u  l=8.359u
xrtail_n  emit_n  gnd     gnd  rppd  w=4u  l=8.359u
xrdegen   emit_p  emit_n  gnd  rppd  w=2u  l=9.312u

* The Gm collectors get no feed from VR. A feed lets the quad cut off near
* the signal peak, and the collector then rises toward VR. These 0.1 mA
* keep-alive resistors hold every quad on even when its Gm device is off.
xrkeep_p  coll_p  gnd     gnd  rppd  w=0.5u  l=33.785u
xrkeep_n  coll_n  gnd     gnd  rppd  w=0.5u  l=33.785u

* switching quad, two instances a device, wired so that out_p - out_n
* follows (bbp - bbn) times (lop - lon)
xqsa1     out_n   lop     coll_p  gnd  npn13G2  Nx=1
xqsa2     out_n   lop     coll_p  gnd  npn13G2  Nx=1
xqsb1     out_p   lon     coll_p  gnd  npn13G2  Nx=1
xqsb2     out_p   lon     coll_p  gnd  npn13G2  Nx=1
xqsc1     out_p   lop     coll_n  gnd  npn13G2  Nx=1
xqsc2     out_p   lop     coll_n  gnd  npn13G2  Nx=1
xqsd1     out_n   lon     coll_n  gnd  npn13G2  Nx=1
xqsd2     out_n   lon     coll_n  gnd  npn13G2  Nx=1

* wire loads
xw_coll_p coll_p  gnd     cparasitic  c=10f
xw_coll_n coll_n  gnd     cparasitic  c=10f
xw_emit_p emit_p  gnd     cparasitic  c=10f
xw_emit_n emit_n  gnd     cparasitic  c=10f

.ends mixer_cell

* ---- both cells on one pair of loads ----------------------------------------

.subckt mixer vr gnd vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn out_p out_n

xcell_i   vr  gnd  vcm  bbip  bbin  lo_ip  lo_in  out_p  out_n  mixer_cell
xcell_q   vr  gnd  vcm  bbqp  bbqn  lo_qp  lo_qn  out_p  out_n  mixer_cell

* 100 ohm shared loads
xrload_p  vr      out_p   gnd  rppd  w=4u  l=1.271u
xrload_n  vr      out_n   gnd  rppd  w=4u  l=1.271u

* wire loads
xw_out_p  out_p   gnd     cparasitic  c=10f
xw_out_n  out_n   gnd     cparasitic  c=10f

.ends mixer
