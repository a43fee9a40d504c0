* two made-up bins of a made-up fet, in the layout of the kit's combined model file
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}

.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 5E-6
+ wmax = 7E-6 version = 4.5
+ lpclm = 0.1

.model nshort_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 5E-6
+ wmax = 7E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8
