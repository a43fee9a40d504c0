mirror copy error with outputs at half the supply
* the reference sits at its own VGS, so this adds the output conductance of the bare mirror
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* nfet 1:1:3, stack 2
Iref113 vdd g113 10n
Xm113 g113 0 d2_113 d3_113 0 mirror_1_1_3
Vd2_113 half d2_113 0
Vd3_113 half d3_113 0

* pfet 1:1 in its n-well
Irefp gp 0 10n
Xmp gp vdd d2_p vdd mirror_p_1_1
Vd2_p d2_p half 0

.control
op
let e113a = abs(i(vd2_113) / 10n - 1) * 100
let e113b = abs(i(vd3_113) / 30n - 1) * 100
let ep = abs(i(vd2_p) / 10n - 1) * 100
let vgsn = v(g113) * 1000
let vsgp = (v(vdd) - v(gp)) * 1000
echo "copy_err_pct = $&e113a"
echo "copy_err_pct = $&e113b"
echo "copy_err_pct = $&ep"
echo "vgs_ref_mv = $&vgsn"
echo "vgs_ref_mv = $&vsgp"
.endc
.end
