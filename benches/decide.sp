* decide: wrong decisions at 3.9 mV from thresholds 1, 32 and 63, each after a full-scale step
* Twelve trials, VIN dv above and dv below each threshold, every one preceded
* by an entering conversion with VIN at the bottom or the top of the range.
* The 24 conversions run back to back at the stretched period of the power-on
* bench, because the conversion does not fit the clock period yet. Thresholds
* and VIN move while the slice is powered down. The deck only simulates and
* writes Q, QB and the schedule with each trial's expected Q; benches/post.py
* decide judges them.
.param dv=3.9m
.param vref1={vrefl + lsb} vref32={vrefl + 32*lsb} vref63={vrefl + 63*lsb}
.param bottom={vrefl} top={vrefl + 64*lsb}

* schedule
* Pair j enters at ej and its trial powers on one period later. VIN and the
* tap move at swap, after LAT has fallen, and Q is read at look, while the SR
* latch holds it.
.param period={1/fclk}
.param next={max(period, t_pd + max(t_down, max(t_equal, t_back)))}
.param swap={(t_pd + next)/2}
.param lift={swap - next}
.param look={(t_latf + next)/2}
.param e1={period} e2={e1 + 2*next} e3={e2 + 2*next} e4={e3 + 2*next} e5={e4 + 2*next} e6={e5 + 2*next}
.param e7={e6 + 2*next} e8={e7 + 2*next} e9={e8 + 2*next} e10={e9 + 2*next} e11={e10 + 2*next} e12={e11 + 2*next}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}

XBIAS vddb 0 vbn vcm vcml v0 comparator_bias
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load

* phases, each through two inverters
VPD pd_i 0 PULSE({vdd} 0 {e1} 20p 20p {t_pd-20p} {next})
VAZ az_i 0 PULSE(0 {vdd} {e1} 20p 20p {t_az-20p} {next})
VAZE aze_i 0 PULSE(0 {vdd} {e1} 20p 20p {t_aze-20p} {next})
VAZP azp_i 0 PULSE({vdd} 0 {e1+t_tap} 20p 20p {t_pd-t_tap-20p} {next})
VAMP amp_i 0 PULSE(0 {vdd} {e1+t_amp} 20p 20p {t_pd-t_amp-20p} {next})
VLAT lat_i 0 PULSE(0 {vdd} {e1+t_lat} 20p 20p {t_latf-t_lat-20p} {next})
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* thresholds 1, 32, 63, four pairs each, picked from the loaded ladder
.model pick sw vt=0.5 vh=0 ron=1m roff=1g
VPICK1 pick1 0 PWL(0 1 {e5+lift} 1 {e5+lift+20p} 0)
VPICK32 pick32 0 PWL(0 0 {e5+lift} 0 {e5+lift+20p} 1 {e9+lift} 1 {e9+lift+20p} 0)
VPICK63 pick63 0 PWL(0 0 {e9+lift} 0 {e9+lift+20p} 1)
SPICK1 vref t1 pick1 0 pick
SPICK32 vref t32 pick32 0 pick
SPICK63 vref t63 pick63 0 pick

* at each threshold: from the bottom above and below, then from the top above and below
VIN vin_s 0 PWL(0 {bottom} {e1+swap} {bottom} {e1+swap+20p} {vref1+dv}
+ {e2+lift} {vref1+dv} {e2+lift+20p} {bottom} {e2+swap} {bottom} {e2+swap+20p} {vref1-dv}
+ {e3+lift} {vref1-dv} {e3+lift+20p} {top} {e3+swap} {top} {e3+swap+20p} {vref1+dv}
+ {e4+lift} {vref1+dv} {e4+lift+20p} {top} {e4+swap} {top} {e4+swap+20p} {vref1-dv}
+ {e5+lift} {vref1-dv} {e5+lift+20p} {bottom} {e5+swap} {bottom} {e5+swap+20p} {vref32+dv}
+ {e6+lift} {vref32+dv} {e6+lift+20p} {bottom} {e6+swap} {bottom} {e6+swap+20p} {vref32-dv}
+ {e7+lift} {vref32-dv} {e7+lift+20p} {top} {e7+swap} {top} {e7+swap+20p} {vref32+dv}
+ {e8+lift} {vref32+dv} {e8+lift+20p} {top} {e8+swap} {top} {e8+swap+20p} {vref32-dv}
+ {e9+lift} {vref32-dv} {e9+lift+20p} {bottom} {e9+swap} {bottom} {e9+swap+20p} {vref63+dv}
+ {e10+lift} {vref63+dv} {e10+lift+20p} {bottom} {e10+swap} {bottom} {e10+swap+20p} {vref63-dv}
+ {e11+lift} {vref63-dv} {e11+lift+20p} {top} {e11+swap} {top} {e11+swap+20p} {vref63+dv}
+ {e12+lift} {vref63+dv} {e12+lift+20p} {top} {e12+swap} {top} {e12+swap+20p} {vref63-dv})
RIN vin_s vin 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd 0 vin vref vref vbn vcm vcml v0 pd az aze azp amp lat q qb comparator_slice

.csparam supply={vdd}
.csparam r1={e1+next+look} r2={e2+next+look} r3={e3+next+look} r4={e4+next+look}
.csparam r5={e5+next+look} r6={e6+next+look} r7={e7+next+look} r8={e8+next+look}
.csparam r9={e9+next+look} r10={e10+next+look} r11={e11+next+look} r12={e12+next+look}
* The step is bounded at 20 ps, not the 5 ps of the other benches: at tt on
* the extracted slice both gave the same twelve decisions, and 20 ps took a
* third of the time.
.tran 20p {e12 + 2*next}

* waveforms and schedule for the post script
* The latch inputs and the tap are written too, for a look at a wrong decision.
.control
run
let latch = v(xdut.lp) - v(xdut.ln)
let tap = v(vref)
set wr_singlescale
set wr_vecnames
wrdata decide.data q qb latch tap
echo "vdd = $&supply" > decide.times
echo "trial k1_above_from_bottom = $&r1 high" >> decide.times
echo "trial k1_below_from_bottom = $&r2 low" >> decide.times
echo "trial k1_above_from_top = $&r3 high" >> decide.times
echo "trial k1_below_from_top = $&r4 low" >> decide.times
echo "trial k32_above_from_bottom = $&r5 high" >> decide.times
echo "trial k32_below_from_bottom = $&r6 low" >> decide.times
echo "trial k32_above_from_top = $&r7 high" >> decide.times
echo "trial k32_below_from_top = $&r8 low" >> decide.times
echo "trial k63_above_from_bottom = $&r9 high" >> decide.times
echo "trial k63_below_from_bottom = $&r10 low" >> decide.times
echo "trial k63_above_from_top = $&r11 high" >> decide.times
echo "trial k63_below_from_top = $&r12 low" >> decide.times
.endc
.end
