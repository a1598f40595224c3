haute-quad lo_core: LO quadrature of the drawn core
* ----------------------------------------------------------------------------
* lo_core.sp    LO phase and amplitude at the outputs of lo_core
* ----------------------------------------------------------------------------

.include circuit/lo_buffer.sp
.include circuit/lo_core.sp
.include circuit/mixer.sp

* test conditions
.param flo=2.4e9 plo=-6 band=1
.param vlo={sqrt(8*100*1m*10**(plo/10))}
.param vrail=2.75 ibias=200u

* The core starts from its operating point and the LO starts abruptly. Five
* nanoseconds settle the high band, and the record then holds four whole
* periods plus a tenth of one.
.param settle=5n periods=4 points=100
.csparam tstep={1/(points*flo)}
.csparam tstop={settle+periods/flo}
.csparam tstart={settle-0.1/flo}

* supplies: VCC for the band decoder, VR as the rail holds it
vvcc    vcc      0       {vdd}
vvr     vr       0       {vrail}

* bias currents as the bias block delivers them
iib_buf 0        ib_buf  dc {ibias}
iib_i   0        ib_i    dc {ibias}
iib_q   0        ib_q    dc {ibias}

* band pin
vband   band_src 0       {band*vdd}
rband   band_src band    1k

* LO from 100 ohm, AC-coupled, into the real LO buffer
vlop    lop_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 0)
vlon    lon_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 180)
rlop    lop_src  lop_ac  50
rlon    lon_src  lon_ac  50
clop    lop_ac   lop     1n
clon    lon_ac   lon     1n
xbuf    vr 0 lop lon ib_buf lo_p lo_n lo_buffer

xdut    vr 0 vcc band ib_i ib_q lo_p lo_n lo_ip lo_in lo_qp lo_qn lo_core

* Both Gilbert cells on their shared loads, baseband held at its common mode
* from 100 ohm a pair, so each limiter drives its own switching quad.
vvcm    vcm      0       1.5
vbb     bb_src   0       1.5
rbbip   bb_src   bbip    50
rbbin   bb_src   bbin    50
rbbqp   bb_src   bbqp    50
rbbqn   bb_src   bbqn    50
xmix    vr 0 vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn mix_p mix_n
+       coll_ip coll_in coll_qp coll_qn mixer

* quad input wiring, as in the top level
xw_lo_ip lo_ip   0       cparasitic c=15f
xw_lo_in lo_in   0       cparasitic c=15f
xw_lo_qp lo_qp   0       cparasitic c=15f
xw_lo_qn lo_qn   0       cparasitic c=15f

.control
set num_threads=1
* A truncation-error tolerance of 1 rather than 7 keeps the LO followers
* from stalling the step at the fast corner, 0.3 GHz and 0 dBm.
option method=gear reltol=1e-4 trtol=1
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(lo_p) v(lo_n)
tran $&tstep $&tstop $&tstart $&tstep
write lo_core.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
