* alabq negative capacitance: differential input capacitance at 100 MHz
.param code=8

* supply, tail reference and trim code
vdd vdd 0 {vdd}
ibias vdd ibp_nc 20u
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}

xnc vdd 0 inp inn ibp_nc t0 t1 t2 t3 alabq_ncap

* inputs held at the input common mode, driven differentially
vip inp 0 dc 0.75 ac 0.5
vin inn 0 dc 0.75 ac 0.5 180

.control
set num_threads=1
ac lin 1 100e6 100e6
let idiff = (i(vin) - i(vip)) / 2
let cdiff = imag(idiff / (v(inp) - v(inn))) / (2 * pi * 100e6)
let gdiff = real(idiff / (v(inp) - v(inn)))
echo "ncap: differential input at 100 MHz, code 8"
let cin_ff = cdiff * 1e15
let gin_us = gdiff * 1e6
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
.endc
.end
