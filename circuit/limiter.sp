* ----------------------------------------------------------------------------
* limiter.sp    Two-stage LO limiting amplifier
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
* 6.4 kohm, a 25 MHz corner with the coupling capacitors, for a shorter
* recovery after the LO starts. Ahead of stage 1 the high-pass acts on a sine
* and shifts I and Q alike (note on the coupling corners). 1 um wide: the
* 4.8 degree shift at 0.3 GHz moves by 0.05 degree per 1 % of mismatch.
xrbase_p  bias    base_p  gnd  rppd  w=1u  l=24.4u
xrbase_n  bias    base_n  gnd  rppd  w=1u  l=24.4u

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
* three, and with its load raised to keep the gain it spread the phase as
* much as two.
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

* collectors at 2.13 V, 2.38 V when off
xrcm1     vr      s1_cm   gnd  rppd  w=4u  l=2.56u
* 250 ohm, 0.5 V swing. Two stages limit the 18 mV that the drawn filter
* gives at 5 GHz only just, and 200 ohm left 0.18 dB of I/Q amplitude
* difference there at the slow corner and 0.22 dB at 0.3 GHz at the fast
* one (0.3 dB allowed), and 250 ohm 0.15 and 0.14 dB. More also raises
* stage 1's Miller capacitance, whose area error is now the largest part of
* the I/Q phase spread: 300 ohm gave 0.1 dB at both points but a quarter
* more spread than 200 ohm, and 250 ohm 7 % more.
xrl1_p    s1_cm   s1_p    gnd  rppd  w=3u  l=2.62u
xrl1_n    s1_cm   s1_n    gnd  rppd  w=3u  l=2.62u

* ---- followers ----------------------------------------------------------------

* Emitter followers buffer the stage 1 collectors from the coupling
* capacitors and stage 2. Loaded by stage 2 directly, the stage 1 collectors
* turned the area error of stage 2's input capacitance into 0.27 degree rms
* of I/Q phase at 2.4 GHz, the largest part of the spread, and stage 1 lost
* 1.3 dB of gain by 5 GHz, which a larger load would have made worse. Four
* instances a side: a single one's 10 % error in emitter resistance added
* 0.13 degree rms at its output, four add 0.03.
xqf_p1    fc      s1_p    fo_p   gnd  npn13G2  Nx=1
xqf_p2    fc      s1_p    fo_p   gnd  npn13G2  Nx=1
xqf_p3    fc      s1_p    fo_p   gnd  npn13G2  Nx=1
xqf_p4    fc      s1_p    fo_p   gnd  npn13G2  Nx=1
xqf_n1    fc      s1_n    fo_n   gnd  npn13G2  Nx=1
xqf_n2    fc      s1_n    fo_n   gnd  npn13G2  Nx=1
xqf_n3    fc      s1_n    fo_n   gnd  npn13G2  Nx=1
xqf_n4    fc      s1_n    fo_n   gnd  npn13G2  Nx=1

* About 1 mA a side from resistors to ground. At 0.5 mA the followers'
* output resistance rose and the spread with it, by 15 %. The level does
* not matter, as stage 2 is AC-coupled, and the resistors need no bias
* current.
xrfs_p    fo_p    gnd     gnd  rppd  w=1u  l=4.57u
xrfs_n    fo_n    gnd     gnd  rppd  w=1u  l=4.57u

* Collectors at 2.25 V, decoupled. On VR they would see 1.8 V when cold
* with the stage 1 collector at the bottom of its swing.
xrfc      vr      fc      gnd  rppd  w=4u  l=3.58u
xcfc      fc      gnd           cap_cmim  w=25.77u  l=25.77u

* ---- interstage coupling -----------------------------------------------------

* Stage 2 is AC-coupled. DC-coupled, it took the stage 1 offset times the
* stage 1 gain, and up to 70 mV of offset at the output moved the quad's
* duty cycle to 60 % and cost 4.5 % of that mixer's gain.
* 1 pF against about 0.1 pF of stage 2 input
xcc_p     fo_p    base2_p       cap_cmim  w=25.77u  l=25.77u
xcc_n     fo_n    base2_n       cap_cmim  w=25.77u  l=25.77u
* 20 kohm, an 8 MHz corner. A faster high-pass here acts on stage 1's
* limited output, whose edges slow as its input falls, and turns the I/Q
* amplitude difference at the bottom of the low band into phase: a 25 MHz
* corner gave 0.97 degree at 0.3 GHz, 0 dBm and the fast corner against 0.47.
xrb2_p    bias2   base2_p gnd  rppd  w=0.5u  l=38.64u
xrb2_n    bias2   base2_n gnd  rppd  w=0.5u  l=38.64u

* ---- stage 2 ----------------------------------------------------------------

* Pair at 1.5 mA a side, driving the quad bases. Its swing is set by the
* quads, so its gain is raised by eight instances a side, whose lower
* emitter resistance gives about 1 dB more than four and took the slow
* 5 GHz imbalance from 0.21 to 0.17 dB; the followers carry their input
* capacitance.
xq2a_1    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_2    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_3    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_4    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_5    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_6    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_7    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2a_8    out_n   base2_p s2_e   gnd  npn13G2  Nx=1
xq2b_1    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_2    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_3    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_4    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_5    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_6    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_7    out_p   base2_n s2_e   gnd  npn13G2  Nx=1
xq2b_8    out_p   base2_n s2_e   gnd  npn13G2  Nx=1

* 3 mA tail, six units at 0.5 mA
xqt2_1    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_2    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_3    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_4    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_5    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xqt2_6    s2_e    ib      t2_e   gnd  npn13G2  Nx=1
xrt2      t2_e    gnd     gnd    rppd  w=15u  l=2.92u

* quad bases at 2.45 V
xrcm2     vr      s2_cm   gnd  rppd  w=8u  l=1.28u
* 0.3 V swing
xrl2_p    s2_cm   out_p   gnd  rppd  w=4u  l=1.28u
xrl2_n    s2_cm   out_n   gnd  rppd  w=4u  l=1.28u

.ends limiter
