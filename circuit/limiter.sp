* ----------------------------------------------------------------------------
* limiter.sp    Three-stage LO limiting amplifier
* ----------------------------------------------------------------------------

.subckt limiter vr gnd ib in_p in_n out_p out_n

* ---- input coupling ---------------------------------------------------------

* The inputs are AC-coupled and biased from a divider on VR. Coupled
* directly, stage 1 would sit two Vbe below VR, and while VR ramps through
* 1.7 to 2.1 V its tail would saturate and its collectors rise to VR, with
* up to 1.9 V across the pair.
* 1 pF, well above the base capacitance
xcin_p    in_p    base_p        cap_cmim  w=25.77u  l=25.77u
xcin_n    in_n    base_n        cap_cmim  w=25.77u  l=25.77u
* divider at 100 uA: stage 2 bases at 2.20 V, stage 1 bases at 2.05 V
xrbias_hi vr      bias2   gnd  rppd  w=0.5u  l=10.31u
xrbias_md bias2   bias    gnd  rppd  w=0.5u  l=2.62u
xrbias_lo bias    gnd     gnd  rppd  w=0.5u  l=39.61u
xcbias    bias    gnd           cap_cmim  w=36.46u  l=36.46u
xcbias2   bias2   gnd           cap_cmim  w=36.46u  l=36.46u
* 8 MHz corner with the coupling capacitors
xrbase_p  bias    base_p  gnd  rppd  w=0.5u  l=38.64u
xrbase_n  bias    base_n  gnd  rppd  w=0.5u  l=38.64u

* ---- tail reference ---------------------------------------------------------

* unit tail cell, 200 uA
xqref     ib      ib      ref_e  gnd  npn13G2  Nx=1
* 0.2 V of degeneration in every tail
xrref     ref_e   gnd     gnd    rppd  w=1u   l=3.62u

* ---- stage 1 ----------------------------------------------------------------

* pair at 1 mA a side, two single-emitter instances each. Every npn13G2
* draws its own 10 % area error with the capacitance error that comes with
* it, and stage 1's input, seen through its Miller gain and the filter's
* source impedance, sets most of the I/Q phase error, so this pair is kept
* small. One instance a side left 28 ohm of emitter resistance and a gain of
* three.
xq1a_1    s1_n    base_p  s1_e   gnd  npn13G2  Nx=1
xq1a_2    s1_n    base_p  s1_e   gnd  npn13G2  Nx=1
xq1b_1    s1_p    base_n  s1_e   gnd  npn13G2  Nx=1
xq1b_2    s1_p    base_n  s1_e   gnd  npn13G2  Nx=1

* 2 mA tail, four units at 0.5 mA. They run at 2.5 times the current
* density of the reference, so their resistor drops 24 mV less.
xqt1_1    s1_e    ib      t1_e   gnd  npn13G2  Nx=1
xqt1_2    s1_e    ib      t1_e   gnd  npn13G2  Nx=1
xqt1_3    s1_e    ib      t1_e   gnd  npn13G2  Nx=1
xqt1_4    s1_e    ib      t1_e   gnd  npn13G2  Nx=1
xrt1      t1_e    gnd     gnd    rppd  w=10u  l=2.92u

* collectors at 2.20 V
xrcm1     vr      s1_cm   gnd  rppd  w=4u  l=2.56u
* 0.4 V swing, for gain when hot
xrl1_p    s1_cm   s1_p    gnd  rppd  w=3u  l=2.06u
xrl1_n    s1_cm   s1_n    gnd  rppd  w=3u  l=2.06u

* ---- interstage coupling -----------------------------------------------------

* Stage 2 is AC-coupled. DC-coupled, it took the stage 1 offset times the
* stage 1 gain, and up to 70 mV of offset at the output moved the quad's
* duty cycle to 60 % and cost 4.5 % of that mixer's gain.
* 1 pF against about 50 fF of stage 2 input
xcc_p     s1_p    base2_p       cap_cmim  w=25.77u  l=25.77u
xcc_n     s1_n    base2_n       cap_cmim  w=25.77u  l=25.77u
* 20 kohm, 8 MHz corner as at the input, so the high-pass adds no AM-to-PM at 0.3 GHz
xrb2_p    bias2   base2_p gnd  rppd  w=0.5u  l=38.64u
xrb2_n    bias2   base2_n gnd  rppd  w=0.5u  l=38.64u

* ---- stage 2 ----------------------------------------------------------------

* pair at 1 mA a side, four instances a side. A third stage is needed
* because the drawn filter delivers only 20 mV at 5 GHz and the slow corner,
* and two stages then left 0.7 dB of I/Q amplitude difference.
xq2a_1    s2_n    base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_2    s2_n    base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_3    s2_n    base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_4    s2_n    base2_p s2_e   gnd  npn13G2  Nx=1
xq2b_1    s2_p    base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_2    s2_p    base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_3    s2_p    base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_4    s2_p    base2_n s2_e   gnd  npn13G2  Nx=1

* 2 mA tail, four units at 0.5 mA
xqt2_1    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_2    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_3    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_4    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xrt2      t2_e    gnd     gnd    rppd  w=10u  l=2.92u

* collectors at 2.20 V, as in stage 1
xrcm2     vr      s2_cm   gnd  rppd  w=4u  l=2.56u
xrl2_p    s2_cm   s2_p    gnd  rppd  w=3u  l=2.06u
xrl2_n    s2_cm   s2_n    gnd  rppd  w=3u  l=2.06u

* ---- stage 3 ----------------------------------------------------------------

* pair at 1.5 mA a side, four instances a side, DC-coupled: the stage 2
* offset is a few millivolts against 0.4 V of swing
xq3a_1    out_n   s2_p    s3_e   gnd  npn13G2  Nx=1
xq3a_2    out_n   s2_p    s3_e   gnd  npn13G2  Nx=1
xq3a_3    out_n   s2_p    s3_e   gnd  npn13G2  Nx=1
xq3a_4    out_n   s2_p    s3_e   gnd  npn13G2  Nx=1
xq3b_1    out_p   s2_n    s3_e   gnd  npn13G2  Nx=1
xq3b_2    out_p   s2_n    s3_e   gnd  npn13G2  Nx=1
xq3b_3    out_p   s2_n    s3_e   gnd  npn13G2  Nx=1
xq3b_4    out_p   s2_n    s3_e   gnd  npn13G2  Nx=1

* 3 mA tail, six units at 0.5 mA
xqt3_1    s3_e    ib      t3_e   gnd  npn13G2  Nx=1
xqt3_2    s3_e    ib      t3_e   gnd  npn13G2  Nx=1
xqt3_3    s3_e    ib      t3_e   gnd  npn13G2  Nx=1
xqt3_4    s3_e    ib      t3_e   gnd  npn13G2  Nx=1
xqt3_5    s3_e    ib      t3_e   gnd  npn13G2  Nx=1
xqt3_6    s3_e    ib      t3_e   gnd  npn13G2  Nx=1
xrt3      t3_e    gnd     gnd    rppd  w=15u  l=2.92u

* quad bases at 2.45 V
xrcm3     vr      s3_cm   gnd  rppd  w=8u  l=1.28u
* 0.3 V swing
xrl3_p    s3_cm   out_p   gnd  rppd  w=4u  l=1.28u
xrl3_n    s3_cm   out_n   gnd  rppd  w=4u  l=1.28u

.ends limiter
