mirror copy error at 10 nA
* each output is held at its reference's drain voltage, so the figure is the copy
* error of the drawn mirror and not its output conductance
Vdd vdd 0 {vdd}

* nfet 1:1:3, stack 2
Iref113 vdd g113 10n
Xm113 g113 0 d2_113 d3_113 0 mirror_1_1_3
Eh113 h113 0 g113 0 1
Vd2_113 h113 d2_113 0
Vd3_113 h113 d3_113 0

* nfet 1:8, folded into two rows
Iref18 vdd g18 10n
Xm18 g18 0 d2_18 0 mirror_1_8
Eh18 h18 0 g18 0 1
Vd2_18 h18 d2_18 0

* pfet 1:1 in its n-well
Irefp gp 0 10n
Xmp gp vdd d2_p vdd mirror_p_1_1
Ehp hp 0 gp 0 1
Vd2_p d2_p hp 0

.control
op
let e113a = abs(i(vd2_113) / 10n - 1) * 100
let e113b = abs(i(vd3_113) / 30n - 1) * 100
let e18 = abs(i(vd2_18) / 80n - 1) * 100
let ep = abs(i(vd2_p) / 10n - 1) * 100
echo "ratio_err_pct = $&e113a"
echo "ratio_err_pct = $&e113b"
echo "ratio_err_pct = $&e18"
echo "ratio_err_pct = $&ep"
.endc
.end
