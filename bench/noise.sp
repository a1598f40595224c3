haute-quad noise: output noise floor with the switching quads held
* ----------------------------------------------------------------------------
* noise.sp    Output noise estimate with the quads held
* ----------------------------------------------------------------------------

.include circuit/haute_quad.sp
.include bench/trim_register.sp

* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise with both quads held in one state. Baseband-side noise at 20 MHz is
* what the switching quads would move to 20 MHz from a 2.4 GHz carrier. It is
* taken at the mixer output and carried to rfout with the balun gain at
* 2.42 GHz, because the held quads pass it at 20 MHz, where the balun's
* coupling capacitors would cut it. The larger of that and the rfout density
* at 2.42 GHz is printed.

* ---- test conditions --------------------------------------------------------

.param band=1
.param hold=0.75

* supply, bias current and band
vvcc    vcc      0        {vdd}
iiref   0        iref     dc 100u
vband   band_src 0        {band*vdd}
rband   band_src band     1k

* LO port quiet, terminated by its 100 ohm source through the coupling caps
rlop    lop_ac   0        50
rlon    lon_ac   0        50
clop    lop_ac   lop      1n
clon    lon_ac   lon      1n

* The PPF passes no DC to its Q outputs, so an offset at lop and lon cannot
* steer the Q quad. A floating source through 300 ohm across each limiter
* output holds its quad instead, about 0.3 V between the bases.
vhold_i xdut.lo_ip hold_i  dc {hold}
rhold_i hold_i   xdut.lo_in 300
vhold_q xdut.lo_qp hold_q  dc {hold}
rhold_q hold_q   xdut.lo_qn 300

* baseband at its common mode from 50 ohm halves
vbbip   bbip_src 0        dc 1.5 ac 1
vbbin   bbin_src 0        dc 1.5
vbbqp   bbqp_src 0        dc 1.5
vbbqn   bbqn_src 0        dc 1.5
rbbip   bbip_src bbip     50
rbbin   bbin_src bbin     50
rbbqp   bbqp_src bbqp     50
rbbqn   bbqn_src bbqn     50

* output into 50 ohm through the external coupling capacitor
crf     rfout    rfload   100p
rload   rfload   0        50

* vdd_logic, and the trim register holding its reset code
vvddl   vddl     0       {vdd_logic}
xreg    0 en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+       en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+       trim_register vlogic={vdd_logic}

xdut vcc 0 lop lon bbip bbin bbqp bbqn iref band rfout vddl
+ en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+ en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+ haute_quad

* ---- analysis ---------------------------------------------------------------

.control
set num_threads=1

* mixer output, baseband side
noise v(xdut.mix_p, xdut.mix_n) vbbip lin 2 20meg 2.42g
setplot noise1
let density = onoise_spectrum[0]
set mix_offset = $&density

* rfout into 50 ohm
noise v(rfload) vbbip lin 2 20meg 2.42g
setplot noise3
let density = onoise_spectrum[1]
set out_carrier = $&density

* balun gain at the carrier
ac lin 1 2.42g 2.42g
let balun_gain = mag(v(rfload) / (v(xdut.mix_p) - v(xdut.mix_n)))

let offset_dbm_hz = 10*log10(($mix_offset*balun_gain)^2/50) + 30
let carrier_dbm_hz = 10*log10($out_carrier^2/50) + 30
let floor_dbm_hz = (offset_dbm_hz + carrier_dbm_hz + abs(offset_dbm_hz - carrier_dbm_hz))/2
echo "offset_dbm_hz = $&offset_dbm_hz"
echo "carrier_dbm_hz = $&carrier_dbm_hz"
echo "floor_dbm_hz = $&floor_dbm_hz"

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
