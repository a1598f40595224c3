* a made-up extraction of four filter outputs for the coupling table tests
.subckt core gnd in_p in_n ppf_ip ppf_in ppf_qp ppf_qn
X0 in_p ppf_ip gnd rppd l=5.95u w=2u b=0
X1 ppf_ip xppf_s2_qn cap_cmim l=3.315u w=6.4u
Cw0 gnd ppf_ip 4e-14
Cw1 ppf_ip gnd 2e-14
Cw2 gnd ppf_qp 6e-14
Cw3 gnd ppf_in 5.7e-14
Cw4 ppf_qn gnd 58f
Cw5 ppf_ip ppf_qp 6e-15
Cw6 ppf_qp ppf_in 6e-15
Cw7 ppf_in ppf_qn
+ 7e-15
Cw8 ppf_qn ppf_ip 6e-15
Cw9 ppf_ip ppf_in 8e-15
Cw10 ppf_qn ppf_qp 8e-15
Cw11 ppf_ip xppf_s2_qn 3.8e-15
Cw12 xppf_s2_ip ppf_qp 3.8e-15
Cw13 ppf_in xppf_s2_qp 3.8e-15
Cw14 ppf_qn xppf_s2_in 4e-15
Cw15 ppf_ip xlim_i_base_p 1.9e-15
Cw16 ppf_qp xlim_q_base_p 1.9e-15
Cw17 xlim_i_base_n ppf_in 1.9e-15
Cw18 ppf_qn xlim_q_base_n 1.9e-15
Cw19 ppf_ip xppf_low_band 1.2e-15
Cw20 ppf_qp xppf_low_band 5e-16
Cw21 ppf_in xppf_low_band 5e-16
Cw22 ppf_qn xppf_low_band 5e-16
Cw23 ppf_ip net_f1 3e-16
Cw24 ppf_qp net_f2 2e-16
Cw25 net_f1 gnd 1e-15
Cw26 ppf_ip vr 4e-16
Rfloat0 net_f1 0 1e15
Rfloat1 net_f2 0 1e15
.ends core
