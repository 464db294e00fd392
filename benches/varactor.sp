* varactor bench
.include ../circuits/lna_core.sp
vt tank 0 {vdd} ac 1
vb band 0 0
Xv tank band 0 lna_varactor
Xdw   tank wsub  ddnwpsub w=30u l=20u
Xrsub wsub 0  Rparasitic r=200
.control
ac lin 1 5.5e9 5.5e9
let y = -i(vt)
let c = imag(y)/(2*pi*5.5e9)
print c
echo "c_low_ff = $&c"
.endc
.end
