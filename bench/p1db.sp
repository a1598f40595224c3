haute-quad p1db: output compression at 2.4 GHz with the baseband stepped in one run
* ----------------------------------------------------------------------------
* p1db.sp    Stepped-amplitude compression test
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp

* test conditions
.param flo=2.4g fbb=60meg plo=-6 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}

* amplitude steps, peak differential per pair; each dwells settle plus two periods
.param steps=6 settle=5n periods=2
.param dwell={settle+periods/fbb}
.param amp1=0.1 amp2=0.2 amp3=0.4 amp4=0.6 amp5=0.8 amp6=1.0
.param edge=0.5n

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

* baseband envelope and carriers, I = cos and Q = sin, from 100 ohm per pair
venv    envelope 0 pwl(0 {amp1} {1*dwell} {amp1} {1*dwell+edge} {amp2}
+ {2*dwell} {amp2} {2*dwell+edge} {amp3} {3*dwell} {amp3} {3*dwell+edge} {amp4}
+ {4*dwell} {amp4} {4*dwell+edge} {amp5} {5*dwell} {amp5} {5*dwell+edge} {amp6})
renv    envelope 0 1meg
bbbip   bbip_src 0 v = 1.5 + v(envelope)/2*cos(2*pi*fbb*time)
bbbin   bbin_src 0 v = 1.5 - v(envelope)/2*cos(2*pi*fbb*time)
bbbqp   bbqp_src 0 v = 1.5 + v(envelope)/2*sin(2*pi*fbb*time)
bbbqn   bbqn_src 0 v = 1.5 - v(envelope)/2*sin(2*pi*fbb*time)
rbbip   bbip_src bbip    50
rbbin   bbin_src bbin    50
rbbqp   bbqp_src bbqp    50
rbbqn   bbqn_src bbqn    50

* output into 50 ohm through the external coupling capacitor
crf     rfout    rfload  100p
rload   rfload   0       50

xdut vcc 0 lop lon bbip bbin bbqp bbqn iref band rfout haute_quad

.control
set num_threads=1
option method=gear reltol=1e-4
listing e > listing.txt
shell PYTHONPATH=$ROOT python3 -m measure.vce --save rfload listing.txt scan_tran.sp tran 1p 230n 0 5p
source scan_tran.sp
write p1db.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
