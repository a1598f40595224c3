haute-quad chain: single-sideband test at 2.4 GHz LO and 60 MHz baseband
* ----------------------------------------------------------------------------
* chain.sp    Whole modulator, coherent SSB test
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* test conditions
.param flo=2.4g fbb=60meg plo=-6 bbpeak=0.4 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}

* signed trim codes, 0 the register's reset code
.param trim_i=0 trim_q=0

* Under mismatch the limiter inputs and the LO coupling capacitors drift for
* some 60 ns after the LO starts, and the sidebands with them. The window is
* one baseband period: every tone it reads is a multiple of fbb, and one
* period from 70 ns read within 0.014 dB of 180 ns runs wherever two did
* (benches document, section 4). The run goes 0.1 ns past the window,
* because tran gets the stop time rounded to six digits.
.param settle=70n periods=1 maxstep=4p
.csparam tstop={settle+periods/fbb+0.1n}
.csparam tmax={maxstep}

* supply, bias current and band
vvcc    vcc      0       {vdd}
iiref   0        iref    dc 100u
vband   band_src 0       {band*vdd}
rband   band_src band    1k

* LO from 100 ohm, AC-coupled through 100 pF. The 1 nF that the pin table
* allows recharges for some 100 ns after the LO starts and only lengthens the
* settle; the ramp bench keeps 1 nF, where the charge matters.
vlop    lop_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 0)
vlon    lon_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 180)
rlop    lop_src  lop_ac  50
rlon    lon_src  lon_ac  50
clop    lop_ac   lop     100p
clon    lon_ac   lon     100p

* baseband from 100 ohm per pair, I = cos, Q = sin (Q lags I by 90 degrees)
vbbip   bbip_src 0       dc 1.5 sin(1.5 {bbpeak/2} {fbb} 0 0 90)
vbbin   bbin_src 0       dc 1.5 sin(1.5 {bbpeak/2} {fbb} 0 0 270)
vbbqp   bbqp_src 0       dc 1.5 sin(1.5 {bbpeak/2} {fbb} 0 0 0)
vbbqn   bbqn_src 0       dc 1.5 sin(1.5 {bbpeak/2} {fbb} 0 0 180)
rbbip   bbip_src bbip    50
rbbin   bbin_src bbin    50
rbbqp   bbqp_src bbqp    50
rbbqn   bbqn_src bbqn    50

* output into 50 ohm through the external coupling capacitor
crf     rfout    rfload  100p
rload   rfload   0       50

* vdd_logic, and the trim register's enables at the codes trim_i and trim_q
vvddl   vddl     0       {vdd_logic}
xreg    0 en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+       en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+       trim_register trim_i={trim_i} trim_q={trim_q} vlogic={vdd_logic}

xdut vcc 0 lop lon bbip bbin bbqp bbqn iref band rfout vddl
+ en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+ en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+ haute_quad

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rfload) vvcc#branch
tran 1p $&tstop 0 $&tmax
write chain.raw v(rfload) vvcc#branch

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
