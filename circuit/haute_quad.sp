* ----------------------------------------------------------------------------
* haute_quad.sp    Top level of the quadrature modulator
* ----------------------------------------------------------------------------

.include bias.sp
.include rail.sp
.include lo_buffer.sp
.include lo_core.sp
.include mixer.sp
.include balun.sp

.subckt haute_quad vcc gnd lop lon bbip bbin bbqp bbqn iref band rfout

* bias and rail
xbias      vcc gnd iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal bias
xrail      vcc gnd vref ib_rail vr rail

* LO path
xlo_buffer vr gnd lop lon ib_buf lo_p lo_n lo_buffer
xlo_core   vr gnd vcc band ib_limi ib_limq lo_p lo_n lo_ip lo_in lo_qp lo_qn lo_core

* mixers and output
xmixer     vr gnd vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn mix_p mix_n mixer
xbalun     vcc vr gnd ib_bal mix_p mix_n rfout balun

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
