* ----------------------------------------------------------------------------
* lo_core.sp    Polyphase filter and I/Q limiters
* ----------------------------------------------------------------------------

.include ppf.sp
.include limiter.sp

.subckt lo_core vr gnd vcc band ib_i ib_q in_p in_n lo_ip lo_in lo_qp lo_qn

xppf      gnd  vcc  band  in_p  in_n  ppf_ip  ppf_in  ppf_qp  ppf_qn  ppf

* I and Q halves mirror each other
xlim_i    vr  gnd  ib_i  ppf_ip  ppf_in  lo_ip  lo_in  limiter
xlim_q    vr  gnd  ib_q  ppf_qp  ppf_qn  lo_qp  lo_qn  limiter

.ends lo_core
