* poweron: time from the power-on edge until P - N holds 90% of its static value
* Four blocks, each an entering conversion at the full-rate phase times with
* VIN at the far end of the range, then a measured conversion at the same
* threshold with VIN 3.9 mV above VREF and the amplify phase held well past
* t_pd. Thresholds and VIN move while the slice is powered down. The deck only
* simulates and writes the waveforms; benches/post.py poweron measures them.
.param dv=3.9m
.param vref1={vrefl + lsb} vref32={vrefl + 32*lsb} vref63={vrefl + 63*lsb}
.param bottom={vrefl} top={vrefl + 64*lsb}

* schedule
* Where the conversion does not fit the period, the measured conversion waits
* until the gates are down, the equalizers have cleared the entering one and
* the plates are back on V0.
.param period={1/fclk}
.param next={max(period, t_pd + max(t_down, max(t_equal, t_back)))}
.param hold={t_pd + 12n}
.param block={next + hold + period}
.param b1={period} b2={b1 + block} b3={b2 + block} b4={b3 + block}
.param m1={b1 + next} m2={b2 + next} m3={b3 + next} m4={b4 + next}
.param swap={(t_pd + next)/2}
.param lead={period/2}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}

XBIAS vddb 0 vbn vcm vcml v0 comparator_bias
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load

* phases, each through two inverters
* Every phase is the sum of two pulse trains of one block's period, the entering
* conversions and the measured ones.
VPD1 pd_a 0 PULSE({vdd} 0 {b1} 20p 20p {t_pd-20p} {block})
VPD2 pd_i pd_a PULSE(0 {-vdd} {m1} 20p 20p {hold-20p} {block})
VAZ1 az_a 0 PULSE(0 {vdd} {b1} 20p 20p {t_az-20p} {block})
VAZ2 az_i az_a PULSE(0 {vdd} {m1} 20p 20p {t_az-20p} {block})
VAZE1 aze_a 0 PULSE(0 {vdd} {b1} 20p 20p {t_aze-20p} {block})
VAZE2 aze_i aze_a PULSE(0 {vdd} {m1} 20p 20p {t_aze-20p} {block})
VAZP1 azp_a 0 PULSE({vdd} 0 {b1+t_tap} 20p 20p {t_pd-t_tap-20p} {block})
VAZP2 azp_i azp_a PULSE(0 {-vdd} {m1+t_tap} 20p 20p {hold-t_tap-20p} {block})
VAMP1 amp_a 0 PULSE(0 {vdd} {b1+t_amp} 20p 20p {t_pd-t_amp-20p} {block})
VAMP2 amp_i amp_a PULSE(0 {vdd} {m1+t_amp} 20p 20p {hold-t_amp-20p} {block})
VLAT1 lat_a 0 PULSE(0 {vdd} {b1+t_lat} 20p 20p {t_latf-t_lat-20p} {block})
VLAT2 lat_i lat_a PULSE(0 {vdd} {m1+t_lat} 20p 20p {t_latf-t_lat-20p} {block})
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* The DUT takes VREF and VREFD from taps 1, 32 and 63 of the loaded ladder, switched while it is powered
* down; vref_s and vrefd_s carry the ideal levels, against which the plates are judged.
* thresholds 1, 32, 32, 63; VIN at the top, top, bottom, bottom, then above VREF
.model pick sw vt=0.5 vh=0 ron=1m roff=1g
VPICK1 pick1 0 PWL(0 1 {b2-lead} 1 {b2-lead+20p} 0)
VPICK32 pick32 0 PWL(0 0 {b2-lead} 0 {b2-lead+20p} 1 {b4-lead} 1 {b4-lead+20p} 0)
VPICK63 pick63 0 PWL(0 0 {b4-lead} 0 {b4-lead+20p} 1)
SPICK1 vref t1 pick1 0 pick
SPICK32 vref t32 pick32 0 pick
SPICK63 vref t63 pick63 0 pick
VREF vref_s 0 PWL(0 {vref1} {b2-lead} {vref1} {b2-lead+20p} {vref32}
+ {b4-lead} {vref32} {b4-lead+20p} {vref63})
VREFD vrefd_s 0 PWL(0 {vref1} {b2-lead} {vref1} {b2-lead+20p} {vref32}
+ {b4-lead} {vref32} {b4-lead+20p} {vref63})
VIN vin_s 0 PWL(0 {top} {b1+swap} {top} {b1+swap+20p} {vref1+dv}
+ {b2-lead} {vref1+dv} {b2-lead+20p} {top} {b2+swap} {top} {b2+swap+20p} {vref32+dv}
+ {b3-lead} {vref32+dv} {b3-lead+20p} {bottom} {b3+swap} {bottom} {b3+swap+20p} {vref32+dv}
+ {b4-lead} {vref32+dv} {b4-lead+20p} {bottom} {b4+swap} {bottom} {b4+swap+20p} {vref63+dv})
RIN vin_s vin 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd 0 vin vref vref vbn vcm vcml v0 pd az aze azp amp lat q qb comparator_slice

.csparam dv={dv} t_aze={t_aze} t_az={t_az} hold={hold}
.csparam m1={m1} m2={m2} m3={m3} m4={m4}
* The step is bounded at 20 ps: at tt on the extracted slice the worst t90
* moved by 0.02 ns against a bound of 5 ps, in 40% of the time.
.tran 20p {m4 + hold + 50p}

* waveforms and schedule for the post script
.control
run
let diff = v(xdut.p) - v(xdut.n)
let x = v(xdut.x)
let y = v(xdut.y)
let inp = v(xdut.inp)
let inn = v(xdut.inn)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let common = v(vcm)
let refp = v(vref_s)
let refn = v(vrefd_s)
set wr_singlescale
set wr_vecnames
wrdata poweron.data diff x y inp inn gp gn common refp refn
echo "dv = $&dv" > poweron.times
echo "t_aze = $&t_aze" >> poweron.times
echo "t_az = $&t_az" >> poweron.times
echo "hold = $&hold" >> poweron.times
echo "on k1_from_top = $&m1" >> poweron.times
echo "on k32_from_top = $&m2" >> poweron.times
echo "on k32_from_bottom = $&m3" >> poweron.times
echo "on k63_from_bottom = $&m4" >> poweron.times
.endc
.end
