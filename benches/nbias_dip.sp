nbias restart after supply dips

* settle for 1 ms, dip to vlow in 10 us, hold it for 1 ms and return in 10 us; outputs held at half the supply
.param vlow=0 tdip=1.01m tedge=10u thold=1m
Vdd vdd 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+tedge} {vlow} {tdip+tedge+thold} {vlow} {tdip+2*tedge+thold} {vdd})

* Breakpoints every microsecond over each supply edge, from its start to 2 us past its end, so the step there is
* at most 1 us. A pulse of zero width gives breakpoints in its first period alone, so each window is a train of
* three 4 us pulses. Elsewhere the step may grow to 10 us.
Vwup wup 0 pulse(0 1 0 1u 1u 1u 4u 3)
Vwdown wdown 0 pulse(0 1 {tdip} 1u 1u 1u 4u 3)
Vwback wback 0 pulse(0 1 {tdip+tedge+thold} 1u 1u 1u 4u 3)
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
set wr_singlescale
set wr_vecnames
set numdgt=15

* dip to 0 V, 1.2 ms after the return
tran 1u 3.23m 0 10u uic
foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
  let $out = i(v$out)
end
wrdata dip_zero.txt zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe

* dip to 0.6 V, where the core stops
alterparam vlow=0.6
reset
tran 1u 3.23m 0 10u uic
foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
  let $out = i(v$out)
end
wrdata dip_mid.txt zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe

* dip to 0.8 V, where the core stops at -20 C but X swings back by only 0.5 V from 1.4 V
alterparam vlow=0.8
reset
tran 1u 3.23m 0 10u uic
foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
  let $out = i(v$out)
end
wrdata dip_shallow.txt zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
.endc
.end
