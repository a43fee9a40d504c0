nbias output currents after a fast and a slow supply ramp

* ramp the supply and hold the outputs at half of it
.param tramp=10u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})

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

* Both runs start from zero with uic, because the zero-current state is also a DC solution and an operating
* point would pick either. Two runs of one copy took half the time of one run with a copy for each ramp.
.control
set wr_singlescale
set wr_vecnames

* print 16 digits, because the default nine would give equal times to the sub-ps steps taken late in a run
set numdgt=15

* run the fast ramp, 10 us and 1.2 ms after it, at 1 us steps throughout
tran 1u 1.21m 0 1u uic
foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
  let $out = i(v$out)
end
wrdata startup_fast.txt zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe

* Rerun with the slow ramp, 10 ms and 1.2 ms after it. The step may grow to 10 us, which moves VDD by 1.95 mV at
* most, because 1 us steps through the whole ramp took up to 126 s at 85 C.
alterparam tramp=10m
reset
tran 1u 11.2m 0 10u uic
foreach out zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
  let $out = i(v$out)
end
wrdata startup_slow.txt zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe
.endc
.end
