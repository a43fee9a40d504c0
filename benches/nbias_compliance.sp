nbias outputs at three compliance voltages

* every output at half the supply, then at 0.3 V, then 0.3 V under the supply
Vdd vdd 0 pwl(0 0 10u {vdd})
Vlevel level 0 pwl(0 0 10u {vdd/2} 2.01m {vdd/2} 2.02m 0.3 2.52m 0.3 2.53m {vdd-0.3} 3.03m {vdd-0.3})
* Breakpoints every microsecond over the supply ramp and 2 us past it, so the step there is at most 1 us
Vwup wup 0 pulse(0 1 0 1u 1u 1u 4u 3)
Vzcd_st level zcd_st 0
Vzcd_dd level zcd_dd 0
Vilim_ref level ilim_ref 0
Vilim_sns level ilim_sns 0
Vmppt mppt level 0
Vuvlo uvlo level 0
Vldo_ea ldo_ea level 0
Vldo_safe ldo_safe level 0
Xdut vdd 0 zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe nbias

.control
tran 1u 3.03m 0 10u uic

* average each output over the last 100 us of each level
meas tran zcd_st_half avg i(vzcd_st) from=1.91m to=2.01m
meas tran zcd_st_low avg i(vzcd_st) from=2.42m to=2.52m
meas tran zcd_st_high avg i(vzcd_st) from=2.93m to=3.03m
meas tran zcd_dd_half avg i(vzcd_dd) from=1.91m to=2.01m
meas tran zcd_dd_low avg i(vzcd_dd) from=2.42m to=2.52m
meas tran zcd_dd_high avg i(vzcd_dd) from=2.93m to=3.03m
meas tran ilim_ref_half avg i(vilim_ref) from=1.91m to=2.01m
meas tran ilim_ref_low avg i(vilim_ref) from=2.42m to=2.52m
meas tran ilim_ref_high avg i(vilim_ref) from=2.93m to=3.03m
meas tran ilim_sns_half avg i(vilim_sns) from=1.91m to=2.01m
meas tran ilim_sns_low avg i(vilim_sns) from=2.42m to=2.52m
meas tran ilim_sns_high avg i(vilim_sns) from=2.93m to=3.03m
meas tran mppt_half avg i(vmppt) from=1.91m to=2.01m
meas tran mppt_low avg i(vmppt) from=2.42m to=2.52m
meas tran mppt_high avg i(vmppt) from=2.93m to=3.03m
meas tran uvlo_half avg i(vuvlo) from=1.91m to=2.01m
meas tran uvlo_low avg i(vuvlo) from=2.42m to=2.52m
meas tran uvlo_high avg i(vuvlo) from=2.93m to=3.03m
meas tran ldo_ea_half avg i(vldo_ea) from=1.91m to=2.01m
meas tran ldo_ea_low avg i(vldo_ea) from=2.42m to=2.52m
meas tran ldo_ea_high avg i(vldo_ea) from=2.93m to=3.03m
meas tran ldo_safe_half avg i(vldo_safe) from=1.91m to=2.01m
meas tran ldo_safe_low avg i(vldo_safe) from=2.42m to=2.52m
meas tran ldo_safe_high avg i(vldo_safe) from=2.93m to=3.03m

* mean of the eight outputs at half the supply
let mean = (zcd_st_half + zcd_dd_half + ilim_ref_half + ilim_sns_half + mppt_half + uvlo_half + ldo_ea_half + ldo_safe_half) / 8

* each output's widest departure from that mean at any of the three levels
let spread = 100 * max(max(abs(zcd_st_half - mean), abs(zcd_st_low - mean)), abs(zcd_st_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(zcd_dd_half - mean), abs(zcd_dd_low - mean)), abs(zcd_dd_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(ilim_ref_half - mean), abs(ilim_ref_low - mean)), abs(ilim_ref_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(ilim_sns_half - mean), abs(ilim_sns_low - mean)), abs(ilim_sns_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(mppt_half - mean), abs(mppt_low - mean)), abs(mppt_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(uvlo_half - mean), abs(uvlo_low - mean)), abs(uvlo_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(ldo_ea_half - mean), abs(ldo_ea_low - mean)), abs(ldo_ea_high - mean)) / mean
echo "spread_pct = $&spread"
let spread = 100 * max(max(abs(ldo_safe_half - mean), abs(ldo_safe_low - mean)), abs(ldo_safe_high - mean)) / mean
echo "spread_pct = $&spread"
.endc
.end
