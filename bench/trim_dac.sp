haute-quad trim_dac: sink current of every code of the four trim arrays
* ----------------------------------------------------------------------------
* trim_dac.sp    Code sweep of the feedthrough trim DAC
* ----------------------------------------------------------------------------

.include circuit/bias.sp
.include circuit/trim_dac.sp

* Gm collector level, 1.60 V at slow and 1.66 V at fast in the chain's
* operating point, and the enable drive of bench/trim_register.sp
.param vcoll=1.63 rdrive=2.2k
.csparam vlogic={vdd_logic}

* ---- supply and bias ---------------------------------------------------------

vvcc      vcc       0         dc {vdd}
iiref     0         iref      dc 100u

xbias     vcc 0 iref vref vcm ib_rail ib_buf ib_limi ib_limq ib_bal ib_trim bias

* the other bias outputs into diode loads like their consumers' inputs
xmn_rail  ib_rail   ib_rail   0         0         sg13_hv_nmos  w=10u  l=2u  ng=1  as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmn_buf   ib_buf    ib_buf    0         0         sg13_hv_nmos  w=10u  l=2u  ng=1  as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmn_limi  ib_limi   ib_limi   0         0         sg13_hv_nmos  w=10u  l=2u  ng=1  as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmn_limq  ib_limq   ib_limq   0         0         sg13_hv_nmos  w=10u  l=2u  ng=1  as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmn_bal   ib_bal    ib_bal    0         0         sg13_hv_nmos  w=10u  l=2u  ng=1  as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u

* ---- DAC, outputs held at the collector level ------------------------------

vcoll_ip  coll_ip   0         dc {vcoll}
vcoll_in  coll_in   0         dc {vcoll}
vcoll_qp  coll_qp   0         dc {vcoll}
vcoll_qn  coll_qn   0         dc {vcoll}

xdac      0 ib_trim coll_ip coll_in coll_qp coll_qn
+         en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+         en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+         trim_dac

* ---- register outputs, one source a bit for all four arrays -----------------

vbit0     bit0      0         dc 0
vbit1     bit1      0         dc 0
vbit2     bit2      0         dc 0
vbit3     bit3      0         dc 0
vbit4     bit4      0         dc 0
rip0      bit0      en_ip0    {rdrive}
rip1      bit1      en_ip1    {rdrive}
rip2      bit2      en_ip2    {rdrive}
rip3      bit3      en_ip3    {rdrive}
rip4      bit4      en_ip4    {rdrive}
rin0      bit0      en_in0    {rdrive}
rin1      bit1      en_in1    {rdrive}
rin2      bit2      en_in2    {rdrive}
rin3      bit3      en_in3    {rdrive}
rin4      bit4      en_in4    {rdrive}
rqp0      bit0      en_qp0    {rdrive}
rqp1      bit1      en_qp1    {rdrive}
rqp2      bit2      en_qp2    {rdrive}
rqp3      bit3      en_qp3    {rdrive}
rqp4      bit4      en_qp4    {rdrive}
rqn0      bit0      en_qn0    {rdrive}
rqn1      bit1      en_qn1    {rdrive}
rqn2      bit2      en_qn2    {rdrive}
rqn3      bit3      en_qn3    {rdrive}
rqn4      bit4      en_qn4    {rdrive}

.control
set num_threads=1

* one operating point a code, all four arrays at once, one line a code
echo "code sink_ip sink_in sink_qp sink_qn" > trim_dac.txt
let code = 0
while code < 32
  let level0 = (code % 2) * vlogic
  let level1 = (floor(code / 2) % 2) * vlogic
  let level2 = (floor(code / 4) % 2) * vlogic
  let level3 = (floor(code / 8) % 2) * vlogic
  let level4 = (floor(code / 16) % 2) * vlogic
  alter vbit0 $&level0
  alter vbit1 $&level1
  alter vbit2 $&level2
  alter vbit3 $&level3
  alter vbit4 $&level4
  op
  let ip = -i(vcoll_ip)
  let in = -i(vcoll_in)
  let qp = -i(vcoll_qp)
  let qn = -i(vcoll_qn)
  echo "$&code $&ip $&in $&qp $&qn" >> trim_dac.txt
  destroy all
  let code = code + 1
end

* CPU time for the run table
shell python3 $ROOT/tools/run_cpu.py
.endc

.end
