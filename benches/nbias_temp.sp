nbias output currents at -20, 27 and 85 C, as simulated

* supply ramp, outputs held at half the supply
Vdd vdd 0 pwl(0 0 10u {vdd})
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
* The kit's res_xhigh_po keeps its TNOM value at every temperature here, so these currents lack the body
* tempco of RB. benches/nbias_temp.py restores it and prints the figures.
foreach celsius -20 27 85
  option temp=$celsius
  tran 1u 2.01m 0 10u uic

  * average each current over the last 100 us
  meas tran zcd_st avg i(vzcd_st) from=1.91m to=2.01m
  meas tran zcd_dd avg i(vzcd_dd) from=1.91m to=2.01m
  meas tran ilim_ref avg i(vilim_ref) from=1.91m to=2.01m
  meas tran ilim_sns avg i(vilim_sns) from=1.91m to=2.01m
  meas tran mppt avg i(vmppt) from=1.91m to=2.01m
  meas tran uvlo avg i(vuvlo) from=1.91m to=2.01m
  meas tran ldo_ea avg i(vldo_ea) from=1.91m to=2.01m
  meas tran ldo_safe avg i(vldo_safe) from=1.91m to=2.01m

  * one line for each output, in port order
  foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
    let value = $out * 1e9
    echo "nbias_temp temp=$celsius out=$out simulated_na=$&value"
  end
end
.endc
.end
