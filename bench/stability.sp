haute-quad stability: every feedback loop by double injection, real load
* ----------------------------------------------------------------------------
* stability.sp    Loop margins of the rail, vcm and PTAT loops
* ----------------------------------------------------------------------------

.include circuit/bias.sp
.include circuit/rail.sp
.include circuit/lo_buffer.sp
.include circuit/lo_core.sp
.include circuit/mixer.sp
.include circuit/balun.sp
.include circuit/trim_dac.sp
.include bench/trim_register.sp

* ---- supply, bias current and band ------------------------------------------

vvcc      vcc       0         dc {vdd}
iiref     0         iref      dc 100u
vband     band_src  0         dc {vdd}
rband     band_src  band      1k

* ---- quiescent LO, 100 ohm through the coupling capacitors ------------------

rlop      0         lop_ac    50
rlon      0         lon_ac    50
clop      lop_ac    lop       1n
clon      lon_ac    lon       1n

* ---- baseband at its common mode, 100 ohm per pair --------------------------

vbb       bb_src    0         dc 1.5
rbbip     bb_src    bbip      50
rbbin     bb_src    bbin      50
rbbqp     bb_src    bbqp      50
rbbqn     bb_src    bbqn      50

* ---- output load ------------------------------------------------------------

crf       rfout     rfload    100p
rload     rfload    0         50

* ---- bias and rail, each loop opened --------------------------------------

xbias     vcc 0 iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal ib_trim
+         pgate_drive pgate vcm_tap vcm_base bias_loop
xloop     vcc 0 vref ib_rail vr fb_out fb_in rail_loop

* Series voltage and shunt current injection, one pair per loop. Every source
* is zero at DC and in the runs of the other loops, so the operating point and
* the other loops are closed.
vp_rail   fb_in     fb_out    dc 0 ac 0
ip_rail   0         fb_in     dc 0 ac 0
vp_vcm    vcm_base  vcm_tap   dc 0 ac 0
ip_vcm    0         vcm_base  dc 0 ac 0
vp_ptat   pgate     pgate_drive dc 0 ac 0
ip_ptat   0         pgate     dc 0 ac 0

* ---- consumer blocks, wired as in the top level -----------------------------

xlo_buffer vr 0 lop lon ib_buf lo_p lo_n lo_buffer
xlo_core   vr 0 vcc band ib_limi ib_limq lo_p lo_n lo_ip lo_in lo_qp lo_qn lo_core
xmixer     vr 0 vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn mix_p mix_n
+          coll_ip coll_in coll_qp coll_qn mixer
xbalun     vcc vr 0 ib_bal mix_p mix_n rfout balun
xtrim_dac  0 ib_trim coll_ip coll_in coll_qp coll_qn
+          en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+          en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+          trim_dac
xreg       0 en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+          en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+          trim_register vlogic={vdd_logic}

xw_lo_p   lo_p      0         cparasitic c=20f
xw_lo_n   lo_n      0         cparasitic c=20f
xw_lo_ip  lo_ip     0         cparasitic c=15f
xw_lo_in  lo_in     0         cparasitic c=15f
xw_lo_qp  lo_qp     0         cparasitic c=15f
xw_lo_qn  lo_qn     0         cparasitic c=15f
xw_mix_p  mix_p     0         cparasitic c=15f
xw_mix_n  mix_n     0         cparasitic c=15f

* ---- second bias and rail with nothing on VR --------------------------------

iiref_idle 0        iref_idle dc 100u
xbias_idle vcc 0 iref_idle vref_idle vcm_idle ib_rail_idle ib_buf_idle
+         ib_limi_idle ib_limq_idle ib_bal_idle ib_trim_idle bias
xloop_idle vcc 0 vref_idle ib_rail_idle vr_idle fb_idle_out fb_idle_in rail_loop

vp_idle   fb_idle_in fb_idle_out dc 0 ac 0
ip_idle   0         fb_idle_in dc 0 ac 0

.control
set num_threads=1
set appendwrite

* The closed loops' operating point needs gmin stepping at every corner, and
* each ac run would search for it again from scratch. It is found once and
* written, and a copy of this deck with every node set to it (.nodeset) runs
* the opened loops, whose operating points then converge directly.
if $?closed_loop_op
  save v(fb_out) v(fb_in) v(fb_idle_out) v(fb_idle_in) v(vcm_tap) v(vcm_base)
  save v(pgate_drive) v(pgate) i(vp_rail) i(vp_idle) i(vp_vcm) i(vp_ptat)

* Each loop gets a voltage and then a current injection. The post script
* pairs the plots in this order.
  foreach loop rail idle vcm ptat
    alter vp_$loop acmag=1
    ac dec 40 10 10g
    alter vp_$loop acmag=0
    write stability.raw
    alter ip_$loop acmag=1
    ac dec 40 10 10g
    alter ip_$loop acmag=0
    write stability.raw
  end

* CPU time for the run table
  shell python3 $ROOT/tools/run_cpu.py
else
  op
  write stability_op.raw
  let supply = -1000*i(vvcc)
  echo "operating point: VR $&v(vr) V, idle VR $&v(vr_idle) V, supply $&supply mA"
  shell PYTHONPATH=$ROOT python3 -m measure.nodeset run.sp stability_op.raw stability_opened.sp
  set closed_loop_op
  source stability_opened.sp
end
.endc

.end
