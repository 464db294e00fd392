* Coil model, inductance and Q against frequency
* ============================================================================
* coil.sp  AC impedance of the lumped coils of lna.sp
* ============================================================================
.include ../circuits/lna.sp

* each coil driven by 1 A against ground
Ile  0 node_le  dc 0 ac 1
Ilb  0 node_lb  dc 0 ac 1
Ild  0 node_ld  dc 0 ac 1
Xle  node_le 0  lna_coil l=0.35n rdc=0.05
Xlb  node_lb 0  lna_coil l=0.95n rdc=0.1
Xld  node_ld 0  lna_coil l=0.72n rdc=0.1

.control
set num_threads=1
ac dec 10 0.1e9 20e9
let l_le_nh  = imag(v(node_le))/(2*pi*frequency)*1e9
let r_le_ohm = real(v(node_le))
let q_le     = imag(v(node_le))/real(v(node_le))
let l_lb_nh  = imag(v(node_lb))/(2*pi*frequency)*1e9
let r_lb_ohm = real(v(node_lb))
let q_lb     = imag(v(node_lb))/real(v(node_lb))
let l_ld_nh  = imag(v(node_ld))/(2*pi*frequency)*1e9
let r_ld_ohm = real(v(node_ld))
let q_ld     = imag(v(node_ld))/real(v(node_ld))
set wr_singlescale
set wr_vecnames
wrdata coil.txt l_le_nh r_le_ohm q_le l_lb_nh r_lb_ohm q_lb l_ld_nh r_ld_ohm q_ld
.endc
.end
