res_xhigh_po leg beside a plain resistor with the kit's body tempco
* run by goalbias.sizing.tempco (benches/rb_tempco.py), which writes the resistor corner's models to header.spice
.include header.spice

.param vbias=0.1

* kit leg, ends symmetric about the body
* The body term has voltage and substrate coefficients, so the ends sit at +vbias/2 and -vbias/2 with the body at 0.
Vkit0 kit0 0 {vbias/2}
Vkit1 kit1 0 {-vbias/2}
Xleg kit0 kit1 0 sky130_fd_pr__res_xhigh_po_0p35 l=100

* plain resistor with the body tempco
* Its value is replaced below by the leg's reading at 27 C, taken as its value at tnom, because the simulated leg
* reads its tnom value at every temperature.
Vplain0 plain0 0 {vbias/2}
Vplain1 plain1 0 {-vbias/2}
Rplain plain0 plain1 resplain r=737.4k
.model resplain r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25

.control
set num_threads=1

* read the leg at 27 C
option temp=27
op
let kit = (v(kit0) - v(kit1)) / -i(vkit0)
alter rplain = $&kit

* read both at each temperature
foreach celsius -20 27 85
  option temp=$celsius
  op
  let kit = (v(kit0) - v(kit1)) / -i(vkit0)
  let plain = (v(plain0) - v(plain1)) / -i(vplain0)
  echo "rb_tempco temp=$celsius kit=$&kit plain=$&plain"
end
.endc
.end
