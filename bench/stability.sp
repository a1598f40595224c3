haute-quad stability: rail loop gain by double injection, real load
* ----------------------------------------------------------------------------
* stability.sp    Rail loop margins with the consumer blocks
* ----------------------------------------------------------------------------

.include circuit/bias.sp
.include circuit/rail.sp
.include circuit/lo_buffer.sp
.include circuit/lo_core.sp
.include circuit/mixer.sp
.include circuit/balun.sp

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

* ---- bias and rail, loop opened at the divider tap --------------------------

xbias     vcc 0 iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal bias
xloop     vcc 0 vref ib_rail vr fb_out fb_in rail_loop

* Series voltage and shunt current injection at the amplifier input. Both
* sources are zero at DC, so the operating point is the closed loop's.
vprobe    fb_in     fb_out    dc 0 ac 0
iprobe    0         fb_in     dc 0 ac 0

* ---- consumer blocks, wired as in the top level -----------------------------

xlo_buffer vr 0 lop lon ib_buf lo_p lo_n lo_buffer
xlo_core   vr 0 vcc band ib_limi ib_limq lo_p lo_n lo_ip lo_in lo_qp lo_qn lo_core
xmixer     vr 0 vcm bbip bbin bbqp bbqn lo_ip lo_in lo_qp lo_qn mix_p mix_n mixer
xbalun     vcc vr 0 ib_bal mix_p mix_n rfout balun

xw_lo_p   lo_p      0         cparasitic c=20f
xw_lo_n   lo_n      0         cparasitic c=20f
xw_lo_ip  lo_ip     0         cparasitic c=15f
xw_lo_in  lo_in     0         cparasitic c=15f
xw_lo_qp  lo_qp     0         cparasitic c=15f
xw_lo_qn  lo_qn     0         cparasitic c=15f
xw_mix_p  mix_p     0         cparasitic c=15f
xw_mix_n  mix_n     0         cparasitic c=15f

.control
set num_threads=1

op
let supply = -1000*i(vvcc)
echo "operating point: VR $&v(vr) V, supply $&supply mA"

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 10g
let tv = -v(fb_out)/v(fb_in)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let ia = i(vprobe)
let ti = ia/(1 - ia)

* loop gain from both injections
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let phase = phase - 360*floor((phase[0] + 180)/360)
let freq = real(frequency)
let n = length(mag)

* Phase margin at the first fall through 0 dB. A loop that never reaches
* 0 dB does not regulate, so both margins are printed as zero.
let pm = 0
let gm = 0
let k = 1
let fu = -1
while k < n
  if (mag[k-1] >= 0) and (mag[k] < 0)
    let a = mag[k-1]/(mag[k-1] - mag[k])
    let fu = freq[k-1] + a*(freq[k] - freq[k-1])
    let pm = 180 + phase[k-1] + a*(phase[k] - phase[k-1])
    break
  end
  let k = k + 1
end

* Gain margin at the first fall through -180 degrees above fu. If the phase
* stays above -180 degrees to 10 GHz, the attenuation there is printed.
if fu > 0
  let gm = -mag[n-1]
  let k = 1
  while k < n
    if (freq[k] > fu) and (phase[k-1] > -180) and (phase[k] <= -180)
      let a = (phase[k-1] + 180)/(phase[k-1] - phase[k])
      let gm = -(mag[k-1] + a*(mag[k] - mag[k-1]))
      break
    end
    let k = k + 1
  end
end

let mag_low = mag[0]
echo "loop gain $&mag_low dB at 10 Hz, unity at $&fu Hz"
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
.endc

.end
