* ----------------------------------------------------------------------------
* haute_quad.sp    Top level of the quadrature modulator
* ----------------------------------------------------------------------------

.include bias.sp
.include rail.sp
.include lo_buffer.sp
.include lo_core.sp
.include mixer.sp
.include balun.sp
.include trim_dac.sp

.subckt haute_quad vcc gnd lop lon bbip bbin bbqp bbqn iref band rfout vddl
+ en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+ en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4

* vddl feeds only the trim register and its power-on reset (trim_por), which
* sit beside this core and are left out of this netlist. The register's
* enables are ports instead. The power-on reset has a bench of its own,
* because in every RF bench its nine MOS devices would sit static at a
* constant vddl, while the 46 MOS devices of the trim DAC alone add 3 %
* (typical) to 25 % (slow) to the CPU time of a chain run.

* bias and rail
xbias      vcc gnd iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal ib_trim bias
xrail      vcc gnd vref ib_rail vr rail

* LO path
xlo_buffer vr gnd lop lon ib_buf lo_p lo_n lo_buffer
xlo_core   vr gnd vcc band ib_limi ib_limq lo_p lo_n lo_ip lo_in lo_qp lo_qn lo_core

* mixers and output
xmixer     vr gnd vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn mix_p mix_n
+          coll_ip coll_in coll_qp coll_qn mixer
xbalun     vcc vr gnd ib_bal mix_p mix_n rfout balun

* feedthrough trim
xtrim_dac  gnd ib_trim coll_ip coll_in coll_qp coll_qn
+          en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+          en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+          trim_dac

* wire loads between blocks
xw_lo_p    lo_p   gnd cparasitic c=20f
xw_lo_n    lo_n   gnd cparasitic c=20f
xw_lo_ip   lo_ip  gnd cparasitic c=15f
xw_lo_in   lo_in  gnd cparasitic c=15f
xw_lo_qp   lo_qp  gnd cparasitic c=15f
xw_lo_qn   lo_qn  gnd cparasitic c=15f
xw_mix_p   mix_p  gnd cparasitic c=15f
xw_mix_n   mix_n  gnd cparasitic c=15f

.ends haute_quad
