* ----------------------------------------------------------------------------
* trim_register.sp    Trim register outputs as the benches drive them
* ----------------------------------------------------------------------------

* Each enable is a standard-cell output, a level of 0 or vlogic behind
* rdrive. Its 2.2 kohm is the slope of the Q fall delay of sg13g2_dfrbp_1
* from 108 to 180 fF in the kit's typical Liberty (1.20 V, 25 C).

* trim_i and trim_q are signed codes from -31 to 31. A positive code drives
* its magnitude on the p array and a negative one on the n array, and the
* other array of the pair stays off, as the register's sign bit does.
.subckt trim_register gnd
+ en_ip0 en_ip1 en_ip2 en_ip3 en_ip4 en_in0 en_in1 en_in2 en_in3 en_in4
+ en_qp0 en_qp1 en_qp2 en_qp3 en_qp4 en_qn0 en_qn1 en_qn2 en_qn3 en_qn4
+ params: trim_i=0 trim_q=0 vlogic=1.2 rdrive=2.2k

* I p array
vdrv_ip0  drv_ip0  gnd      {(trim_i > 0) * (floor(abs(trim_i)/1) - 2*floor(abs(trim_i)/2)) * vlogic}
vdrv_ip1  drv_ip1  gnd      {(trim_i > 0) * (floor(abs(trim_i)/2) - 2*floor(abs(trim_i)/4)) * vlogic}
vdrv_ip2  drv_ip2  gnd      {(trim_i > 0) * (floor(abs(trim_i)/4) - 2*floor(abs(trim_i)/8)) * vlogic}
vdrv_ip3  drv_ip3  gnd      {(trim_i > 0) * (floor(abs(trim_i)/8) - 2*floor(abs(trim_i)/16)) * vlogic}
vdrv_ip4  drv_ip4  gnd      {(trim_i > 0) * (floor(abs(trim_i)/16) - 2*floor(abs(trim_i)/32)) * vlogic}
rdrv_ip0  drv_ip0  en_ip0   {rdrive}
rdrv_ip1  drv_ip1  en_ip1   {rdrive}
rdrv_ip2  drv_ip2  en_ip2   {rdrive}
rdrv_ip3  drv_ip3  en_ip3   {rdrive}
rdrv_ip4  drv_ip4  en_ip4   {rdrive}

* I n array
vdrv_in0  drv_in0  gnd      {(trim_i < 0) * (floor(abs(trim_i)/1) - 2*floor(abs(trim_i)/2)) * vlogic}
vdrv_in1  drv_in1  gnd      {(trim_i < 0) * (floor(abs(trim_i)/2) - 2*floor(abs(trim_i)/4)) * vlogic}
vdrv_in2  drv_in2  gnd      {(trim_i < 0) * (floor(abs(trim_i)/4) - 2*floor(abs(trim_i)/8)) * vlogic}
vdrv_in3  drv_in3  gnd      {(trim_i < 0) * (floor(abs(trim_i)/8) - 2*floor(abs(trim_i)/16)) * vlogic}
vdrv_in4  drv_in4  gnd      {(trim_i < 0) * (floor(abs(trim_i)/16) - 2*floor(abs(trim_i)/32)) * vlogic}
rdrv_in0  drv_in0  en_in0   {rdrive}
rdrv_in1  drv_in1  en_in1   {rdrive}
rdrv_in2  drv_in2  en_in2   {rdrive}
rdrv_in3  drv_in3  en_in3   {rdrive}
rdrv_in4  drv_in4  en_in4   {rdrive}

* Q p array
vdrv_qp0  drv_qp0  gnd      {(trim_q > 0) * (floor(abs(trim_q)/1) - 2*floor(abs(trim_q)/2)) * vlogic}
vdrv_qp1  drv_qp1  gnd      {(trim_q > 0) * (floor(abs(trim_q)/2) - 2*floor(abs(trim_q)/4)) * vlogic}
vdrv_qp2  drv_qp2  gnd      {(trim_q > 0) * (floor(abs(trim_q)/4) - 2*floor(abs(trim_q)/8)) * vlogic}
vdrv_qp3  drv_qp3  gnd      {(trim_q > 0) * (floor(abs(trim_q)/8) - 2*floor(abs(trim_q)/16)) * vlogic}
vdrv_qp4  drv_qp4  gnd      {(trim_q > 0) * (floor(abs(trim_q)/16) - 2*floor(abs(trim_q)/32)) * vlogic}
rdrv_qp0  drv_qp0  en_qp0   {rdrive}
rdrv_qp1  drv_qp1  en_qp1   {rdrive}
rdrv_qp2  drv_qp2  en_qp2   {rdrive}
rdrv_qp3  drv_qp3  en_qp3   {rdrive}
rdrv_qp4  drv_qp4  en_qp4   {rdrive}

* Q n array
vdrv_qn0  drv_qn0  gnd      {(trim_q < 0) * (floor(abs(trim_q)/1) - 2*floor(abs(trim_q)/2)) * vlogic}
vdrv_qn1  drv_qn1  gnd      {(trim_q < 0) * (floor(abs(trim_q)/2) - 2*floor(abs(trim_q)/4)) * vlogic}
vdrv_qn2  drv_qn2  gnd      {(trim_q < 0) * (floor(abs(trim_q)/4) - 2*floor(abs(trim_q)/8)) * vlogic}
vdrv_qn3  drv_qn3  gnd      {(trim_q < 0) * (floor(abs(trim_q)/8) - 2*floor(abs(trim_q)/16)) * vlogic}
vdrv_qn4  drv_qn4  gnd      {(trim_q < 0) * (floor(abs(trim_q)/16) - 2*floor(abs(trim_q)/32)) * vlogic}
rdrv_qn0  drv_qn0  en_qn0   {rdrive}
rdrv_qn1  drv_qn1  en_qn1   {rdrive}
rdrv_qn2  drv_qn2  en_qn2   {rdrive}
rdrv_qn3  drv_qn3  en_qn3   {rdrive}
rdrv_qn4  drv_qn4  en_qn4   {rdrive}

.ends trim_register
