* gain: static gain of the preamplifier from VIN to P, N
* A pre-roll conversion and two measured ones, with VIN dv above and dv below
* VREF. Each powers on, auto-zeroes and amplifies for a few nanoseconds past
* t_pd. The gain is the change of P - N between the two over the change of
* VIN, so that the charge that SZ leaves on the gates cancels. LAT rises just
* after each reading, so that the latch's kickback stays out of it.
.param dv=2m
.param vref={vrefl + 32*lsb}
.param hold={t_pd + 3n}
.param t0=1n t1={t0 + hold + 4n} t2={t1 + hold + 4n}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}

XBIAS vddb 0 vbn vcm vcml v0 comparator_bias
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load

* phases, each through two inverters; AMP falls and AZP rises with PD
VPD pd_i 0 PWL(0 {vdd} {t0} {vdd} {t0+20p} 0 {t0+hold} 0 {t0+hold+20p} {vdd}
+ {t1} {vdd} {t1+20p} 0 {t1+hold} 0 {t1+hold+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t2+hold} 0 {t2+hold+20p} {vdd})
VAZ az_i 0 PWL(0 0 {t0} 0 {t0+20p} {vdd} {t0+t_az} {vdd} {t0+t_az+20p} 0
+ {t1} 0 {t1+20p} {vdd} {t1+t_az} {vdd} {t1+t_az+20p} 0 {t2} 0 {t2+20p} {vdd} {t2+t_az} {vdd} {t2+t_az+20p} 0)
VAZE aze_i 0 PWL(0 0 {t0} 0 {t0+20p} {vdd} {t0+t_aze} {vdd} {t0+t_aze+20p} 0
+ {t1} 0 {t1+20p} {vdd} {t1+t_aze} {vdd} {t1+t_aze+20p} 0 {t2} 0 {t2+20p} {vdd} {t2+t_aze} {vdd} {t2+t_aze+20p} 0)
VAZP azp_i 0 PWL(0 {vdd} {t0+t_tap} {vdd} {t0+t_tap+20p} 0 {t0+hold} 0 {t0+hold+20p} {vdd}
+ {t1+t_tap} {vdd} {t1+t_tap+20p} 0 {t1+hold} 0 {t1+hold+20p} {vdd}
+ {t2+t_tap} {vdd} {t2+t_tap+20p} 0 {t2+hold} 0 {t2+hold+20p} {vdd})
VAMP amp_i 0 PWL(0 0 {t0+t_amp} 0 {t0+t_amp+20p} {vdd} {t0+hold} {vdd} {t0+hold+20p} 0
+ {t1+t_amp} 0 {t1+t_amp+20p} {vdd} {t1+hold} {vdd} {t1+hold+20p} 0
+ {t2+t_amp} 0 {t2+t_amp+20p} {vdd} {t2+hold} {vdd} {t2+hold+20p} 0)
VLAT lat_i 0 PWL(0 0 {t0+hold-50p} 0 {t0+hold-30p} {vdd} {t0+hold+250p} {vdd} {t0+hold+270p} 0
+ {t1+hold-50p} 0 {t1+hold-30p} {vdd} {t1+hold+250p} {vdd} {t1+hold+270p} 0
+ {t2+hold-50p} 0 {t2+hold-30p} {vdd} {t2+hold+250p} {vdd} {t2+hold+270p} 0)
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* ladder taps and input behind 250 ohm; VIN moves while the slice is powered down
VIN vin_s 0 PWL(0 {vref} {t1-2n} {vref} {t1-2n+20p} {vref+dv} {t2-2n} {vref+dv} {t2-2n+20p} {vref-dv})
RIN vin_s vin 250
VREF vref_s 0 {vref}
RREF vref_s vref 250
VREFD vrefd_s 0 {vref}
RREFD vrefd_s vrefd 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd 0 vin vref vrefd vbn vcm vcml v0 pd az aze azp amp lat q qb comparator_slice

.tran 5p {t2+hold+1n}
.meas tran above find par('v(xdut.p)-v(xdut.n)') at={t1+hold-0.1n}
.meas tran below find par('v(xdut.p)-v(xdut.n)') at={t2+hold-0.1n}
.meas tran a0 param='(above-below)/(2*dv)'
.meas tran a0_db param='20*log10(a0)'
.end
