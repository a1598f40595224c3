* ----------------------------------------------------------------------------
* ppf.sp    Three-stage RC polyphase filter with band switches
* ----------------------------------------------------------------------------

* ---- switched capacitor ------------------------------------------------------

* The switch sits between two capacitors whose inner plates return to ground,
* so its channel rests at 0 V and the gate sees the whole supply. Both return
* resistors are 100 kohm because they make the branch slightly resistive,
* which costs quadrature at the bottom of the low band.
.subckt ppf_switch_1 a b gate gnd
* drawn as a 125u wide stack, cb between the two halves of ca; both keep the
* capacitance of a 48.03u square (area and edge terms of cmim)
xca       a       plate_a       cap_cmim  w=125u  l=9.19u  m=2
xcb       b       plate_b       cap_cmim  w=125u  l=18.435u
xrret_a   plate_a gnd     gnd   rppd  w=0.5u  l=194.3u
xrret_b   plate_b gnd     gnd   rppd  w=0.5u  l=194.3u
* w Csw Ron 0.05 at 1.5 GHz
xmsw      plate_a gate    plate_b gnd  sg13_hv_nmos  w=520u  l=0.45u  ng=52
+         as=101.8p   ad=98.8p   ps=560.4u  pd=539.8u
.ends ppf_switch_1

.subckt ppf_switch_2 a b gate gnd
* drawn as a 45u wide stack, cb between the two halves of ca; both keep the
* capacitance of a 28.91u square (area and edge terms of cmim)
xca       a       plate_a       cap_cmim  w=45u  l=9.255u  m=2
xcb       b       plate_b       cap_cmim  w=45u  l=18.565u
xrret_a   plate_a gnd     gnd   rppd  w=0.5u  l=194.3u
xrret_b   plate_b gnd     gnd   rppd  w=0.5u  l=194.3u
* w Csw Ron 0.05 at 1.5 GHz
xmsw      plate_a gate    plate_b gnd  sg13_hv_nmos  w=190u  l=0.45u  ng=19
+         as=37.6p   ad=37.6p   ps=207.5u  pd=207.5u
.ends ppf_switch_2

.subckt ppf_switch_3 a b gate gnd
* drawn as a 24u wide stack, cb between the two halves of ca; both keep the
* capacitance of a 17.06u square (area and edge terms of cmim)
xca       a       plate_a       cap_cmim  w=24u  l=6.035u  m=2
xcb       b       plate_b       cap_cmim  w=24u  l=12.12u
xrret_a   plate_a gnd     gnd   rppd  w=0.5u  l=194.3u
xrret_b   plate_b gnd     gnd   rppd  w=0.5u  l=194.3u
* w Csw Ron 0.05 at 1.5 GHz
xmsw      plate_a gate    plate_b gnd  sg13_hv_nmos  w=70u  l=0.45u  ng=7
+         as=14.8p   ad=14.8p   ps=83.0u  pd=83.0u
.ends ppf_switch_3

* ---- filter -----------------------------------------------------------------

.subckt ppf gnd vcc band in_p in_n i_p i_n q_p q_n

* Q inputs of the first stage, tied and held at the buffer common mode
* through 1 kohm halves
xrtie_p   in_p    q_tie   gnd  rppd  w=1u  l=3.62u
xrtie_n   in_n    q_tie   gnd  rppd  w=1u  l=3.62u

* Each stage takes node k through R and node k-1 through C, in the order
* ip, qp, in, qn, so that Q leads I.

* stage 1, 150 ohm, poles at 1.7 GHz (high band) and 0.45 GHz (low band)
xr1_ip    in_p    s1_ip   gnd  rppd  w=4u  l=2.06u
xr1_qp    q_tie   s1_qp   gnd  rppd  w=4u  l=2.06u
xr1_in    in_n    s1_in   gnd  rppd  w=4u  l=2.06u
xr1_qn    q_tie   s1_qn   gnd  rppd  w=4u  l=2.06u
* capacitors in halves for the common-centroid rows, each pair the capacitance
* of the square it replaces: 20.34u, 12.04u and 6.54u
xc1_ip    q_tie   s1_ip   cap_cmim  w=60u  l=3.41u  m=2
xc1_qp    in_p    s1_qp   cap_cmim  w=60u  l=3.41u  m=2
xc1_in    q_tie   s1_in   cap_cmim  w=60u  l=3.41u  m=2
xc1_qn    in_n    s1_qn   cap_cmim  w=60u  l=3.41u  m=2
xsw1_ip   q_tie   s1_ip   low_band  gnd  ppf_switch_1
xsw1_qp   in_p    s1_qp   low_band  gnd  ppf_switch_1
xsw1_in   q_tie   s1_in   low_band  gnd  ppf_switch_1
xsw1_qn   in_n    s1_qn   low_band  gnd  ppf_switch_1

* stage 2, 250 ohm, poles at 2.9 GHz and 0.75 GHz
xr2_ip    s1_ip   s2_ip   gnd  rppd  w=4u  l=3.62u
xr2_qp    s1_qp   s2_qp   gnd  rppd  w=4u  l=3.62u
xr2_in    s1_in   s2_in   gnd  rppd  w=4u  l=3.62u
xr2_qn    s1_qn   s2_qn   gnd  rppd  w=4u  l=3.62u
xc2_ip    s1_qn   s2_ip   cap_cmim  w=21u  l=3.42u  m=2
xc2_qp    s1_ip   s2_qp   cap_cmim  w=21u  l=3.42u  m=2
xc2_in    s1_qp   s2_in   cap_cmim  w=21u  l=3.42u  m=2
xc2_qn    s1_in   s2_qn   cap_cmim  w=21u  l=3.42u  m=2
xsw2_ip   s1_qn   s2_ip   low_band  gnd  ppf_switch_2
xsw2_qp   s1_ip   s2_qp   low_band  gnd  ppf_switch_2
xsw2_in   s1_qp   s2_in   low_band  gnd  ppf_switch_2
xsw2_qn   s1_in   s2_qn   low_band  gnd  ppf_switch_2

* stage 3, 400 ohm, poles at 6.1 GHz and 1.4 GHz: above the band's top in the
* high band, since the extracted wiring and the slow corner pull it down (a
* pole at 4.6 GHz left 0.8 dB of imbalance at 5 GHz, slow, extracted)
xr3_ip    s2_ip   i_p     gnd  rppd  w=4u  l=5.95u
xr3_qp    s2_qp   q_p     gnd  rppd  w=4u  l=5.95u
xr3_in    s2_in   i_n     gnd  rppd  w=4u  l=5.95u
xr3_qn    s2_qn   q_n     gnd  rppd  w=4u  l=5.95u
xc3_ip    s2_qn   i_p     cap_cmim  w=6.4u  l=3.315u  m=2
xc3_qp    s2_ip   q_p     cap_cmim  w=6.4u  l=3.315u  m=2
xc3_in    s2_qp   i_n     cap_cmim  w=6.4u  l=3.315u  m=2
xc3_qn    s2_in   q_n     cap_cmim  w=6.4u  l=3.315u  m=2
xsw3_ip   s2_qn   i_p     low_band  gnd  ppf_switch_3
xsw3_qp   s2_ip   q_p     low_band  gnd  ppf_switch_3
xsw3_in   s2_qp   i_n     low_band  gnd  ppf_switch_3
xsw3_qn   s2_in   q_n     low_band  gnd  ppf_switch_3

* ---- band decoder -----------------------------------------------------------

* low band when the pin is low or open
xrband    band    gnd     gnd  rppd  w=0.5u  l=194.3u
* minimum inverters
xmn_dec1  band_b  band    gnd   gnd  sg13_hv_nmos  w=1u   l=0.45u  ng=1
+         as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_dec1  band_b  band    vcc   vcc  sg13_hv_pmos  w=2u   l=0.45u  ng=1
+         as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmn_dec2  band_c  band_b  gnd   gnd  sg13_hv_nmos  w=2u   l=0.45u  ng=1
+         as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_dec2  band_c  band_b  vcc   vcc  sg13_hv_pmos  w=4u   l=0.45u  ng=1
+         as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* drives 3.1 mm of switch gate
xmn_dec3  low_band band_c gnd   gnd  sg13_hv_nmos  w=10u  l=0.45u  ng=2
+         as=3.4p   ad=1.9p   ps=21.4u  pd=10.8u
xmp_dec3  low_band band_c vcc   vcc  sg13_hv_pmos  w=20u  l=0.45u  ng=4
+         as=5.3p   ad=3.8p   ps=32.1u  pd=21.5u

.ends ppf
