nbias restart after brown-outs from the supply

* settle for 1 ms, then five brown-outs, each down in 10 us, held for 1 ms, back in 10 us and followed by 1.2 ms
* at the supply; outputs held at half the supply
.param vlow1=1.0 vlow2=0.95 vlow3=0.9 vlow4=0.85 vlow5=0.75
.param tdip=1.01m tedge=10u thold=1m tsettle=1.2m
.param tcycle={2*tedge+thold+tsettle}
.param t1={tdip} t2={tdip+tcycle} t3={tdip+2*tcycle} t4={tdip+3*tcycle} t5={tdip+4*tcycle}
Vdd vdd 0 pwl(0 0 10u {vdd}
+ {t1} {vdd} {t1+tedge} {vlow1} {t1+tedge+thold} {vlow1} {t1+2*tedge+thold} {vdd}
+ {t2} {vdd} {t2+tedge} {vlow2} {t2+tedge+thold} {vlow2} {t2+2*tedge+thold} {vdd}
+ {t3} {vdd} {t3+tedge} {vlow3} {t3+tedge+thold} {vlow3} {t3+2*tedge+thold} {vdd}
+ {t4} {vdd} {t4+tedge} {vlow4} {t4+tedge+thold} {vlow4} {t4+2*tedge+thold} {vdd}
+ {t5} {vdd} {t5+tedge} {vlow5} {t5+tedge+thold} {vlow5} {t5+2*tedge+thold} {vdd})

* Breakpoints every microsecond over each supply edge, from its start to 2 us past its end, so the step there is
* at most 1 us; a pulse of zero width would give them in its first period alone. Elsewhere the step may grow to
* 10 us.
Vwup wup 0 pulse(0 1 0 1u 1u 1u 4u 3)
Vwdown1 wdown1 0 pulse(0 1 {t1} 1u 1u 1u 4u 3)
Vwback1 wback1 0 pulse(0 1 {t1+tedge+thold} 1u 1u 1u 4u 3)
Vwdown2 wdown2 0 pulse(0 1 {t2} 1u 1u 1u 4u 3)
Vwback2 wback2 0 pulse(0 1 {t2+tedge+thold} 1u 1u 1u 4u 3)
Vwdown3 wdown3 0 pulse(0 1 {t3} 1u 1u 1u 4u 3)
Vwback3 wback3 0 pulse(0 1 {t3+tedge+thold} 1u 1u 1u 4u 3)
Vwdown4 wdown4 0 pulse(0 1 {t4} 1u 1u 1u 4u 3)
Vwback4 wback4 0 pulse(0 1 {t4+tedge+thold} 1u 1u 1u 4u 3)
Vwdown5 wdown5 0 pulse(0 1 {t5} 1u 1u 1u 4u 3)
Vwback5 wback5 0 pulse(0 1 {t5+tedge+thold} 1u 1u 1u 4u 3)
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

* One run holds every level, because each brown-out starts from a block settled at the supply, and one run saves
* the 1 ms settle of four more.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1u 12.11m 0 10u uic
foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
  let $out = i(v$out)
end
wrdata brownout.txt zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
.endc
.end
