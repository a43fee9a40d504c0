mirror copy error with drawn diffusion lengths at 10 nA
* run by benches/mirror_lod.py, which puts mirror.spice and dut.spice beside this deck
* and replaces the .lib line with the corner's models
* each output is held at the reference drain voltage, as in mirror_ratio.sp
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include mirror.spice
.include dut.spice
.option temp=27
.param vdd=1.8

Vdd vdd 0 {vdd}
Iref vdd g 10n
Eh h 0 g 0 1
Vd2 h d2 0
Vd3 h d3 0

.control
set num_threads=1
op
let e2 = abs(i(vd2) / 10n - 1) * 100
let e3 = abs(i(vd3) / 30n - 1) * 100
echo "lod_ratio_err_pct = $&e2"
echo "lod_ratio_err_pct = $&e3"
.endc
.end
