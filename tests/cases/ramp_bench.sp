ramp into two resistors

V1 in 0 pwl(0 0 10u {vdd})
Vstep step 0 dc 0.3 ac 1 pulse(0 1 1u 1u 1u 1m 2m)
R1 in mid 1k
R2 mid 0 1k
R3 step 0 1k

.subckt load a b
Vinner a b pwl(0 0 1u 1)
.ends load

.control
tran 1u 100u uic
meas tran iin avg i(v1) from=50u to=100u
meas tran vtop max v(mid) from=50u to=100u
meas tran vspread rms v(mid) from=50u to=100u
let value = -iin * 1e9
echo "iout_na = $&value"
.endc
.end
