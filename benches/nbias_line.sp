nbias line sensitivity from 1.95 V down to 1.4 V

* start-up at 1.95 V, then a slow fall to 1.4 V with a hold at 1.95 V, at the nominal supply, 1.6 V and 1.4 V
Vdd vdd 0 pwl(0 0 10u 1.95 2.01m 1.95 2.31m {vdd} 2.81m {vdd} 3.21m 1.6 3.71m 1.6 4.11m 1.4 4.61m 1.4)
* Breakpoints every microsecond over the supply ramp and 2 us past it, so the step there is at most 1 us
Vwup wup 0 pulse(0 1 0 1u 1u 1u 4u 3)
Ehalf half 0 vdd 0 0.5
Vzcd_st half zcd_st 0
Vzcd_dd half zcd_dd 0
Vilim_ref half ilim_ref 0
Vilim_sns half ilim_sns 0
Vmppt mppt half 0
Vuvlo uvlo half 0
Vldo_ea ldo_ea half 0
Vldo_safe ldo_safe half 0
Xdut vdd 0 zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe nbias

.control
tran 1u 4.61m 0 10u uic

* average each output over the last 100 us of each hold
meas tran zcd_st_top avg i(vzcd_st) from=1.91m to=2.01m
meas tran zcd_st_nom avg i(vzcd_st) from=2.71m to=2.81m
meas tran zcd_st_mid avg i(vzcd_st) from=3.61m to=3.71m
meas tran zcd_st_low avg i(vzcd_st) from=4.51m to=4.61m
meas tran zcd_dd_top avg i(vzcd_dd) from=1.91m to=2.01m
meas tran zcd_dd_nom avg i(vzcd_dd) from=2.71m to=2.81m
meas tran zcd_dd_mid avg i(vzcd_dd) from=3.61m to=3.71m
meas tran zcd_dd_low avg i(vzcd_dd) from=4.51m to=4.61m
meas tran ilim_ref_top avg i(vilim_ref) from=1.91m to=2.01m
meas tran ilim_ref_nom avg i(vilim_ref) from=2.71m to=2.81m
meas tran ilim_ref_mid avg i(vilim_ref) from=3.61m to=3.71m
meas tran ilim_ref_low avg i(vilim_ref) from=4.51m to=4.61m
meas tran ilim_sns_top avg i(vilim_sns) from=1.91m to=2.01m
meas tran ilim_sns_nom avg i(vilim_sns) from=2.71m to=2.81m
meas tran ilim_sns_mid avg i(vilim_sns) from=3.61m to=3.71m
meas tran ilim_sns_low avg i(vilim_sns) from=4.51m to=4.61m
meas tran mppt_top avg i(vmppt) from=1.91m to=2.01m
meas tran mppt_nom avg i(vmppt) from=2.71m to=2.81m
meas tran mppt_mid avg i(vmppt) from=3.61m to=3.71m
meas tran mppt_low avg i(vmppt) from=4.51m to=4.61m
meas tran uvlo_top avg i(vuvlo) from=1.91m to=2.01m
meas tran uvlo_nom avg i(vuvlo) from=2.71m to=2.81m
meas tran uvlo_mid avg i(vuvlo) from=3.61m to=3.71m
meas tran uvlo_low avg i(vuvlo) from=4.51m to=4.61m
meas tran ldo_ea_top avg i(vldo_ea) from=1.91m to=2.01m
meas tran ldo_ea_nom avg i(vldo_ea) from=2.71m to=2.81m
meas tran ldo_ea_mid avg i(vldo_ea) from=3.61m to=3.71m
meas tran ldo_ea_low avg i(vldo_ea) from=4.51m to=4.61m
meas tran ldo_safe_top avg i(vldo_safe) from=1.91m to=2.01m
meas tran ldo_safe_nom avg i(vldo_safe) from=2.71m to=2.81m
meas tran ldo_safe_mid avg i(vldo_safe) from=3.61m to=3.71m
meas tran ldo_safe_low avg i(vldo_safe) from=4.51m to=4.61m

* (max - min) over the current at the nominal supply, over 0.55 V
let high = max(max(zcd_st_top, zcd_st_nom), max(zcd_st_mid, zcd_st_low))
let low = min(min(zcd_st_top, zcd_st_nom), min(zcd_st_mid, zcd_st_low))
let sens = 100 * (high - low) / zcd_st_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(zcd_dd_top, zcd_dd_nom), max(zcd_dd_mid, zcd_dd_low))
let low = min(min(zcd_dd_top, zcd_dd_nom), min(zcd_dd_mid, zcd_dd_low))
let sens = 100 * (high - low) / zcd_dd_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(ilim_ref_top, ilim_ref_nom), max(ilim_ref_mid, ilim_ref_low))
let low = min(min(ilim_ref_top, ilim_ref_nom), min(ilim_ref_mid, ilim_ref_low))
let sens = 100 * (high - low) / ilim_ref_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(ilim_sns_top, ilim_sns_nom), max(ilim_sns_mid, ilim_sns_low))
let low = min(min(ilim_sns_top, ilim_sns_nom), min(ilim_sns_mid, ilim_sns_low))
let sens = 100 * (high - low) / ilim_sns_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(mppt_top, mppt_nom), max(mppt_mid, mppt_low))
let low = min(min(mppt_top, mppt_nom), min(mppt_mid, mppt_low))
let sens = 100 * (high - low) / mppt_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(uvlo_top, uvlo_nom), max(uvlo_mid, uvlo_low))
let low = min(min(uvlo_top, uvlo_nom), min(uvlo_mid, uvlo_low))
let sens = 100 * (high - low) / uvlo_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(ldo_ea_top, ldo_ea_nom), max(ldo_ea_mid, ldo_ea_low))
let low = min(min(ldo_ea_top, ldo_ea_nom), min(ldo_ea_mid, ldo_ea_low))
let sens = 100 * (high - low) / ldo_ea_nom / 0.55
echo "sens_pct_per_v = $&sens"
let high = max(max(ldo_safe_top, ldo_safe_nom), max(ldo_safe_mid, ldo_safe_low))
let low = min(min(ldo_safe_top, ldo_safe_nom), min(ldo_safe_mid, ldo_safe_low))
let sens = 100 * (high - low) / ldo_safe_nom / 0.55
echo "sens_pct_per_v = $&sens"
.endc
.end
