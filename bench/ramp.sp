haute-quad ramp: supply ramp-up with the bias current in both orders, then full signals
* ----------------------------------------------------------------------------
* ramp.sp    Start-up and collector-emitter scan
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* timing
.param tramp=10u
.param tdelay=100n
.param tlate={tdelay+tramp+1u}
.param tsignal=35u
.param window=8n
* The ramps take a 10 ns largest step. In the eight sign-off runs it gave
* every figure of a 5 ns step, which gave those of a 2 ns step, to the
* printed digit.
.param maxstep=10n
.param sigstep=4p
.csparam tmax={maxstep}
.csparam tramps={tsignal}
.csparam sigmax={sigstep}
.csparam sigstop={1n+window}

* signal conditions after start-up
.param flo=2.4g plo=0 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}
.param bbpeak=0.4

* the same levels for the alters of the signal run
.csparam vdd_v={vdd}
.csparam vlogic_v={vdd_logic}
.csparam band_v={band*vdd}
.csparam lo_v={vlo/2}
.csparam lo_neg={-vlo/2}
.csparam flo_v={flo}
.csparam bb_hi={1.5+bbpeak/2}
.csparam bb_lo={1.5-bbpeak/2}

* supply ramp and bias current
vvcc    vcc      0       dc {vdd} pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
iiref   0        iref    dc 100u pwl(0 0 {tlate} 0 {tlate+10n} 100u)
vband   band_src 0       dc {band*vdd} pwl(0 0 {tdelay} 0 {tdelay+tramp} {band*vdd})
rband   band_src band    1k

* LO from 100 ohm through the largest coupling capacitors. It rises as
* 1 - exp(-t/0.5 ns) (each side a sine less the same sine damped at 2e9/s),
* full within 3 ns of the 8 ns window.
vlop    lop_src  lop_dmp dc 0 sin(0 {vlo/2} {flo} {tsignal} 0 0)
vlop2   lop_dmp  0       dc 0 sin(0 {-vlo/2} {flo} {tsignal} 2e9 0)
vlon    lon_src  lon_dmp dc 0 sin(0 {vlo/2} {flo} {tsignal} 0 180)
vlon2   lon_dmp  0       dc 0 sin(0 {-vlo/2} {flo} {tsignal} 2e9 180)
rlop    lop_src  lop_ac  50
rlon    lon_src  lon_ac  50
clop    lop_ac   lop     1n
clon    lon_ac   lon     1n

* baseband present throughout at 1.5 V; the signal run steps it to its peak
vbbip   bbip_src 0       dc 1.5 pwl(0 1.5 {tsignal} 1.5 {tsignal+1n} {1.5+bbpeak/2})
vbbin   bbin_src 0       dc 1.5 pwl(0 1.5 {tsignal} 1.5 {tsignal+1n} {1.5-bbpeak/2})
vbbqp   bbqp_src 0       dc 1.5 pwl(0 1.5 {tsignal} 1.5 {tsignal+1n} {1.5+bbpeak/2})
vbbqn   bbqn_src 0       dc 1.5 pwl(0 1.5 {tsignal} 1.5 {tsignal+1n} {1.5-bbpeak/2})
rbbip   bbip_src bbip    50
rbbin   bbin_src bbin    50
rbbqp   bbqp_src bbqp    50
rbbqn   bbqn_src bbqn    50

* output load
crf     rfout    rfload  100p
rload   rfload   0       50

* vdd_logic ramps with VCC, and the trim register holds its reset code
vvddl   vddl     0       dc {vdd_logic} pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd_logic})
xreg    0 en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+       en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+       trim_register vlogic={vdd_logic}

xdut vcc 0 lop lon bbip bbin bbqp bbqn iref band rfout vddl
+ en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+ en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+ haute_quad

.control
set num_threads=1
option method=gear reltol=1e-4

* A reset between runs made the time step collapse once the LO started, so
* the runs differ only by alter, which keeps the parsed circuit.

* The ramps start unpowered, every node at 0 V (uic). Without it the
* operating point takes each source's dc value, so the ramp began from a
* powered circuit, and at the slow corner that operating point gave NaN in
* the PTAT core's HBT and failed to converge at all.

* The ramps end where the signals would start. The signals then run from
* the DC operating point of the powered circuit, the state that the ramps
* settle to (startup checks it), with the chain bench's time step. Started at
* the end of a ramp, after 2 ns steps, the LO stopped every fast-corner run
* a few nanoseconds later with "timestep too small" on one HBT or another,
* whatever the step, method, tolerances, solver or LO rise time.

* scan scripts for every npn13G2 of the expanded netlist
listing e > listing.txt
shell PYTHONPATH=$ROOT python3 -m measure.vce listing.txt scan_op.sp op
shell PYTHONPATH=$ROOT python3 -m measure.vce --save xdut.xbias.xloops.ptat_hi --save xdut.xbias.xloops.ptat_lo --save xdut.vr --save lop listing.txt scan_tran.sp tran 1n $&tramps 0 $&tmax uic
shell PYTHONPATH=$ROOT python3 -m measure.vce --save lop listing.txt scan_signal.sp tran 1p $&sigstop 0 $&sigmax

* supply up, iref missing, at the DC operating point
alter @iiref[dc] = 0
source scan_op.sp
write ramp_op.raw

* iref switched on after VCC has settled
source scan_tran.sp
write ramp_late.raw

* iref flowing before VCC rises
alter @iiref[pwl] = [ 0 0 1n 0 11n 100u ]
source scan_tran.sp
write ramp_early.raw

* full signals from the operating point: supplies, band and iref held, the LO
* and the baseband step starting at 1 ns
alter @vvcc[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
alter @vvddl[pwl] = [ 0 $&vlogic_v 1 $&vlogic_v ]
alter @vband[pwl] = [ 0 $&band_v 1 $&band_v ]
alter @iiref[dc] = 100u
alter @iiref[pwl] = [ 0 100u 1 100u ]
alter @vlop[sin] = [ 0 $&lo_v $&flo_v 1n 0 0 ]
alter @vlop2[sin] = [ 0 $&lo_neg $&flo_v 1n 2e9 0 ]
alter @vlon[sin] = [ 0 $&lo_v $&flo_v 1n 0 180 ]
alter @vlon2[sin] = [ 0 $&lo_neg $&flo_v 1n 2e9 180 ]
alter @vbbip[pwl] = [ 0 1.5 1n 1.5 2n $&bb_hi ]
alter @vbbin[pwl] = [ 0 1.5 1n 1.5 2n $&bb_lo ]
alter @vbbqp[pwl] = [ 0 1.5 1n 1.5 2n $&bb_hi ]
alter @vbbqn[pwl] = [ 0 1.5 1n 1.5 2n $&bb_lo ]
source scan_signal.sp
write ramp_signal.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
