* ----------------------------------------------------------------------------
* mixer.sp    I and Q Gilbert cells on shared loads
* ----------------------------------------------------------------------------

* ---- one Gilbert cell -------------------------------------------------------

.subckt mixer_cell vr gnd vcm bbp bbn lop lon out_p out_n coll_p coll_n

* 5 kohm to vcm
xrbias_p  bbp     vcm     gnd  rppd  w=1u  l=19.075u
xrbias_n  bbn     vcm     gnd  rppd  w=1u  l=19.075u

* Gm device p, sixteen instances. Each draws its own 10 % area error, and
* the Vbe offset of the pair is half the carrier feedthrough.
xqgp1     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp2     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp3     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp4     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp5     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp6     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp7     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp8     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp9     coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp10    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp11    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp12    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp13    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp14    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp15    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1
xqgp16    coll_p  bbp     emit_p  gnd  npn13G2  Nx=1

* Gm device n, sixteen instances
xqgn1     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn2     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn3     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn4     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn5     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn6     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn7     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn8     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn9     coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn10    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn11    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn12    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn13    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn14    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn15    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1
xqgn16    coll_n  bbn     emit_n  gnd  npn13G2  Nx=1

* 1.25 mA tails, 1.24 kohm degeneration, wide for matching: their mismatch
* was the other half of the feedthrough
xrtail_p  emit_p  gnd     gnd  rppd  w=12u  l=25.56u
xrtail_n  emit_n  gnd     gnd  rppd  w=12u  l=25.56u
xrdegen   emit_p  emit_n  gnd  rppd  w=6u   l=28.37u

* The Gm collectors get no feed from VR. A feed lets the quad cut off near
* the signal peak, and the collector then rises toward VR. These 0.1 mA
* keep-alive resistors hold every quad on even when its Gm device is off.
* 1 um wide, since a 0.01 um width error is a collector current error
xrkeep_p  coll_p  gnd     gnd  rppd  w=1u  l=67.05u
xrkeep_n  coll_n  gnd     gnd  rppd  w=1u  l=67.05u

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

.subckt mixer vr gnd vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn out_p out_n coll_ip coll_in coll_qp coll_qn

* the Gm collectors are ports for the trim DAC
xcell_i   vr  gnd  vcm  bbip  bbin  lo_ip  lo_in  out_p  out_n  coll_ip  coll_in  mixer_cell
xcell_q   vr  gnd  vcm  bbqp  bbqn  lo_qp  lo_qn  out_p  out_n  coll_qp  coll_qn  mixer_cell

* 100 ohm shared loads
xrload_p  vr      out_p   gnd  rppd  w=4u  l=1.271u
xrload_n  vr      out_n   gnd  rppd  w=4u  l=1.271u

* wire loads
xw_out_p  out_p   gnd     cparasitic  c=10f
xw_out_n  out_n   gnd     cparasitic  c=10f

.ends mixer
