* gain: static gain of the preamplifier from the input plate to P, N
* A pre-roll conversion and two measured ones, with VIN dv above and dv below
* VREF. Each powers on, auto-zeroes and amplifies for several nanoseconds. The
* gain is the change of P - N between the two over the change of VIN, so that
* the charge that SZ leaves on the gates cancels.
.param dv=2m
.param vref={vrefl + 32*lsb}
.param t0=1n t1=11n t2=21n hold=6n

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}

XBIAS vddb 0 vbn vcm vcml comparator_bias

* phases, each through two inverters
VPD pd_i 0 PWL(0 {vdd} {t0} {vdd} {t0+20p} 0 {t0+hold} 0 {t0+hold+20p} {vdd}
+ {t1} {vdd} {t1+20p} 0 {t1+hold} 0 {t1+hold+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t2+hold} 0 {t2+hold+20p} {vdd})
VAZ az_i 0 PWL(0 0 {t0} 0 {t0+20p} {vdd} {t0+t_az} {vdd} {t0+t_az+20p} 0
+ {t1} 0 {t1+20p} {vdd} {t1+t_az} {vdd} {t1+t_az+20p} 0 {t2} 0 {t2+20p} {vdd} {t2+t_az} {vdd} {t2+t_az+20p} 0)
VAZE aze_i 0 PWL(0 0 {t0} 0 {t0+20p} {vdd} {t0+t_aze} {vdd} {t0+t_aze+20p} 0
+ {t1} 0 {t1+20p} {vdd} {t1+t_aze} {vdd} {t1+t_aze+20p} 0 {t2} 0 {t2+20p} {vdd} {t2+t_aze} {vdd} {t2+t_aze+20p} 0)
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver

* input plates behind 250 ohm, VIN steps at the amplify edge
VIN vin_s 0 PWL(0 {vref} {t1+t_amp} {vref} {t1+t_amp+20p} {vref+dv} {t1+hold} {vref+dv} {t1+hold+20p} {vref}
+ {t2+t_amp} {vref} {t2+t_amp+20p} {vref-dv} {t2+hold} {vref-dv} {t2+hold+20p} {vref})
RIN vin_s inp 250
VREFD vrefd_s 0 {vref}
RREFD vrefd_s inn 250

XDUT vdd 0 inp inn vbn vcm vcml pd az aze p n lp ln comparator_preamp

.tran 5p {t2+hold+1n}
.meas tran above find par('v(p)-v(n)') at={t1+hold-0.1n}
.meas tran below find par('v(p)-v(n)') at={t2+hold-0.1n}
.meas tran a0 param='(above-below)/(2*dv)'
.meas tran a0_db param='20*log10(a0)'
.end
