haute-quad lo: LO quadrature at the limiter outputs
* ----------------------------------------------------------------------------
* lo.sp    LO phase and amplitude at the limiter outputs
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* test conditions
.param flo=2.4e9 plo=-6 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}

* The LO starts abruptly. In the low band the limiter inputs carry a
* transient that moved the phase error by up to 0.1 degree after 18 periods at
* 0.3 GHz, so the low band settles 24 periods. The AC coupling of limiter
* stage 2 (20 ns) leaves a slower tail: at 5 GHz on the slow corner a 3 ns
* settle read 0.045 degree off the 9 ns one, and 27 ns moved it 0.010 degree
* more, so no band settles less than 9 ns. With the limiter's 25 MHz input
* corner 40 ns is enough at 0.3 GHz (tripled, 0.004 degree), so no settle is
* longer; 12 periods at 0.9 GHz were not (0.025 degree). The record begins a
* tenth of a period early so that the post script always finds whole periods
* in it.
.param periods=4 points=100
.param cycles={band > 0.5 ? 3 : 24}
.param settle={max(min(cycles/flo, 40n), 9n)}
.csparam tstep={1/(points*flo)}
.csparam tstop={settle+periods/flo}
.csparam tstart={settle-0.1/flo}
.csparam truncation={band > 0.5 ? 7 : 1}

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

* baseband held at its common mode from 100 ohm per pair
vbb     bb_src   0       1.5
rbbip   bb_src   bbip    50
rbbin   bb_src   bbin    50
rbbqp   bb_src   bbqp    50
rbbqn   bb_src   bbqn    50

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
* In the low band a truncation-error tolerance of 1 rather than 7 keeps the
* LO followers from stalling the step at the fast corner, 0.3 GHz and 0 dBm.
* The high band keeps the default of 7, which moved the phase error by at
* most 0.023 degree against 1 and takes a quarter less CPU time there.
option method=gear reltol=1e-4 trtol=$&truncation
save v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn)
+ v(xdut.xlo_core.ppf_ip) v(xdut.xlo_core.ppf_in) v(xdut.xlo_core.ppf_qp) v(xdut.xlo_core.ppf_qn)
+ v(xdut.xlo_core.xlim_i_base_p) v(xdut.xlo_core.xlim_i_base_n)
+ v(xdut.xlo_core.xlim_q_base_p) v(xdut.xlo_core.xlim_q_base_n)
tran $&tstep $&tstop $&tstart $&tstep
write lo.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
