haute-quad supply: VCC stepped and dipped with the rail regulating
* ----------------------------------------------------------------------------
* supply.sp    Supply step and dip return, collector-emitter scan
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* ---- supply events ----------------------------------------------------------

* Each run starts from the operating point of the powered circuit, the state
* that the ramp bench settles to, and the event comes 1 us later.
.param tevent=1u
.param vstep_low=3.0 vstep_high=3.6 tstep=0.1u tstep_after=15u
.param vdip=2.0 tdip_fall=0.2u tdip_hold=2u tdip_fast=0.2u
.param dip_slew=0.36e6 tdip_after=25u
.param maxstep=10n

* The step runs from 3.0 to 3.6 V whatever the corner's supply, so a
* crossing of supply alone can leave it out (step_run=0).
.param step_run=1

.csparam tmax={maxstep}
.csparam step_on={step_run}
.csparam vstep_lo={vstep_low}
.csparam vstep_hi={vstep_high}
.csparam t_step0={tevent}
.csparam t_step1={tevent+tstep}
.csparam t_step_stop={tevent+tstep+tstep_after}
.csparam vdd_v={vdd}
.csparam vdip_v={vdip}
.csparam t_dip0={tevent}
.csparam t_dip1={tevent+tdip_fall}
.csparam t_dip2={tevent+tdip_fall+tdip_hold}
.csparam t_fast3={tevent+tdip_fall+tdip_hold+tdip_fast}
.csparam t_slow3={tevent+tdip_fall+tdip_hold+(vdd-vdip)/dip_slew}
.csparam t_fast_stop={tevent+tdip_fall+tdip_hold+tdip_fast+tdip_after}
.csparam t_slow_stop={tevent+tdip_fall+tdip_hold+(vdd-vdip)/dip_slew+tdip_after}

* ---- supplies, bias current and band ----------------------------------------

* The band pin is tied to VCC through 1 kohm, the high band, so it moves with
* the supply.
vvcc    vcc      0       dc {vdd} pwl(0 {vdd} 1 {vdd})
iiref   0        iref    dc 100u
rband   vcc      band    1k
vvddl   vddl     0       dc {vdd_logic}

* ---- quiescent LO, 100 ohm through the coupling capacitors ------------------

rlop    0        lop_ac  50
rlon    0        lon_ac  50
clop    lop_ac   lop     1n
clon    lon_ac   lon     1n

* ---- baseband at its common mode, 50 ohm a pin ------------------------------

vbb     bb_src   0       dc 1.5
rbbip   bb_src   bbip    50
rbbin   bb_src   bbin    50
rbbqp   bb_src   bbqp    50
rbbqn   bb_src   bbqn    50

* ---- output load ------------------------------------------------------------

crf     rfout    rfload  100p
rload   rfload   0       50

* ---- trim register in reset, every enable low -------------------------------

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

* The runs differ only by alter, which keeps the parsed circuit, as in the
* ramp bench.

* scan scripts for every npn13G2 of the expanded netlist
listing e > listing.txt
shell PYTHONPATH=$ROOT python3 -m measure.vce --save xdut.vr --save vcc listing.txt scan_step.sp tran 1n $&t_step_stop 0 $&tmax
shell PYTHONPATH=$ROOT python3 -m measure.vce --save xdut.vr --save vcc listing.txt scan_fast.sp tran 1n $&t_fast_stop 0 $&tmax
shell PYTHONPATH=$ROOT python3 -m measure.vce --save xdut.vr --save vcc listing.txt scan_slow.sp tran 1n $&t_slow_stop 0 $&tmax

* VCC from 3.0 to 3.6 V in 0.1 us, the rail settled at 3.0 V
if $&step_on > 0
  alter @vvcc[pwl] = [ 0 $&vstep_lo $&t_step0 $&vstep_lo $&t_step1 $&vstep_hi ]
  source scan_step.sp
  write supply_step.raw
end

* dip to 2.0 V, back in 0.2 us
alter @vvcc[pwl] = [ 0 $&vdd_v $&t_dip0 $&vdd_v $&t_dip1 $&vdip_v $&t_dip2 $&vdip_v $&t_fast3 $&vdd_v ]
source scan_fast.sp
write supply_dip_fast.raw

* the same dip, back at 0.36 V/us
alter @vvcc[pwl] = [ 0 $&vdd_v $&t_dip0 $&vdd_v $&t_dip1 $&vdip_v $&t_dip2 $&vdip_v $&t_slow3 $&vdd_v ]
source scan_slow.sp
write supply_dip_slow.raw

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
