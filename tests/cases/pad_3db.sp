* 3 dB pad between a 290 K source and a noiseless load
Vsrc  src 0 dc 0 ac 1
Rsrc  src a 50 temp=-10.15
R1    a b 8.549 temp=-10.15
R2    b 0 141.9 temp=-10.15
R3    b c 8.549 temp=-10.15
Rload c 0 50 noisy=0
.control
noise v(c) Vsrc lin 3 5e9 6e9
setplot noise1
let nf_db = vecmax(10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50)))
echo "nf_db = $&nf_db"
.endc
.end
