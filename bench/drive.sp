haute-quad drive: collector-emitter scan with the baseband held at its crest
* ----------------------------------------------------------------------------
* drive.sp    Baseband common-mode and peak range of the 1.5 V limit
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* test conditions
.param flo=2.4g plo=-6 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}
.param bbcm=1.5 bbpeak=1.0

* The baseband is held where the I tone of a 60 MHz pair has its crest and Q
* crosses zero, which is slow beside every pole of the chain. A tone passes
* through every smaller level, so a range is checked at every peak up to its
* largest. The high band forgets the LO start within three periods, and the
* scan covers that start as well.
.param settle=3n periods=4 points=100
.csparam tstep={1/(points*flo)}
.csparam tstop={settle+periods/flo}

* supply, bias current and band
vvcc    vcc      0       {vdd}
iiref   0        iref    dc 100u
vband   band_src 0       {band*vdd}
rband   band_src band    1k

* LO from 100 ohm, AC-coupled
vlop    lop_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 0)
vlon    lon_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 180)
rlop    lop_src  lop_ac  50
rlon    lon_src  lon_ac  50
clop    lop_ac   lop     1n
clon    lon_ac   lon     1n

* baseband from 100 ohm per pair, I at its crest, Q at the common mode
vbbip   bbip_src 0       {bbcm+bbpeak/2}
vbbin   bbin_src 0       {bbcm-bbpeak/2}
vbbqp   bbqp_src 0       {bbcm}
vbbqn   bbqn_src 0       {bbcm}
rbbip   bbip_src bbip    50
rbbin   bbin_src bbin    50
rbbqp   bbqp_src bbqp    50
rbbqn   bbqn_src bbqn    50

* output into 50 ohm through the external coupling capacitor
crf     rfout    rfload  100p
rload   rfload   0       50

* vdd_logic, and the trim register holding its reset code
vvddl   vddl     0       {vdd_logic}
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
listing e > listing.txt
shell PYTHONPATH=$ROOT python3 -m measure.vce listing.txt scan_tran.sp tran $&tstep $&tstop 0 $&tstep
source scan_tran.sp
write drive.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
