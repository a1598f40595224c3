haute-quad p1db: output compression at 2.4 GHz with the baseband stepped in one run
* ----------------------------------------------------------------------------
* p1db.sp    Stepped-amplitude compression test
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* test conditions
.param flo=2.4g fbb=60meg plo=-6 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}

* amplitude steps, peak differential per pair, one baseband period each. The
* first window opens after lead plus settle. After each later step the balun's
* coupling and gate bias and the devices' self-heating move the output for some
* 30 ns, so every step settles 25 ns. The run goes 0.1 ns past the last window,
* because tran gets the stop time rounded to six digits.
.param steps=5 lead=5n settle=25n periods=1 maxstep=8p
.param dwell={settle+periods/fbb}
.param amp1=0.1 amp2=0.4 amp3=0.6 amp4=0.8 amp5=1.0
.param edge=0.5n
.csparam tstop={lead+steps*dwell+0.1n}
.csparam tmax={maxstep}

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
venv    envelope 0 pwl(0 {amp1} {lead+1*dwell} {amp1} {lead+1*dwell+edge} {amp2}
+ {lead+2*dwell} {amp2} {lead+2*dwell+edge} {amp3} {lead+3*dwell} {amp3} {lead+3*dwell+edge} {amp4}
+ {lead+4*dwell} {amp4} {lead+4*dwell+edge} {amp5})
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
shell PYTHONPATH=$ROOT python3 -m measure.vce --save rfload listing.txt scan_tran.sp tran 1p $&tstop 0 $&tmax
source scan_tran.sp
write p1db.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
