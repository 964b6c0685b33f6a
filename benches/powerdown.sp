* powerdown: slice current 20 ns into power-down, the magnitudes of the average currents into VDD, VBN, VCM, VCML and V0, summed
* One real conversion (power-on, auto-zero, amplify with VIN above VREF) comes
* first, so that an open S1 would leave its gate charged. The bias cell runs
* from VDDB and the phase drivers from VDDP, so VDD carries the slice alone.
.param dv=3.9m
.param vref={vrefl + 32*lsb}
.param t1=2n
.param tdown={t1+t_pd}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}

* bias lines reach the slice through zero-volt sources that sense their current
XBIAS vddb 0 vbn vcm vcml v0 comparator_bias
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load
VSVBN vbn vbn_pin 0
VSVCM vcm vcm_pin 0
VSVCML vcml vcml_pin 0
VSV0 v0 v0_pin 0

* phases, each through two inverters; AMP falls and AZP rises with PD
VPD pd_i 0 PWL(0 {vdd} {t1} {vdd} {t1+20p} 0 {tdown} 0 {tdown+20p} {vdd})
VAZ az_i 0 PWL(0 0 {t1} 0 {t1+20p} {vdd} {t1+t_az} {vdd} {t1+t_az+20p} 0)
VAZE aze_i 0 PWL(0 0 {t1} 0 {t1+20p} {vdd} {t1+t_aze} {vdd} {t1+t_aze+20p} 0)
VAZP azp_i 0 PWL(0 {vdd} {t1+t_tap} {vdd} {t1+t_tap+20p} 0 {tdown} 0 {tdown+20p} {vdd})
VAMP amp_i 0 PWL(0 0 {t1+t_amp} 0 {t1+t_amp+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
VLAT lat_i 0 PWL(0 0 {t1+t_lat} 0 {t1+t_lat+20p} {vdd} {t1+t_latf} {vdd} {t1+t_latf+20p} 0)
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* ladder taps and input behind 250 ohm
VIN vin_s 0 {vref+dv}
RIN vin_s vin 250
VREF vref_s 0 {vref}
RREF vref_s vref 250
VREFD vrefd_s 0 {vref}
RREFD vrefd_s vrefd 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd 0 vin vref vrefd vbn_pin vcm_pin vcml_pin v0_pin pd az aze azp amp lat q qb comparator_slice

* current into each pin, in uA
* Each bias line's current is counted as a current, not at the line's voltage:
* a short that pulls a line down would otherwise count for nearly nothing.
* The step-by-step ringing of the trapezoidal method swings the bias pin
* currents through zero, so each current is averaged first and its magnitude
* taken after. The scale keeps these nodes well above the voltage tolerance.
BIVDD i_vdd 0 V=-1e6*i(VDD)
BIVBN i_vbn 0 V=1e6*i(VSVBN)
BIVCM i_vcm 0 V=1e6*i(VSVCM)
BIVCML i_vcml 0 V=1e6*i(VSVCML)
BIV0 i_v0 0 V=1e6*i(VSV0)

.tran 5p {tdown+21n}

* amplifying, VDD alone
.meas tran ion avg i(vdd) from={t1+t_amp} to={tdown}
.meas tran idd_on_ua param='-ion*1e6'

* powered down, each part by its magnitude
* A pin that returns current to its line counts as well, so it adds to the
* total instead of cancelling the draw from VDD.
.meas tran i_vdd_ua avg v(i_vdd) from={tdown+19.5n} to={tdown+20.5n}
.meas tran i_vbn_ua avg v(i_vbn) from={tdown+19.5n} to={tdown+20.5n}
.meas tran i_vcm_ua avg v(i_vcm) from={tdown+19.5n} to={tdown+20.5n}
.meas tran i_vcml_ua avg v(i_vcml) from={tdown+19.5n} to={tdown+20.5n}
.meas tran i_v0_ua avg v(i_v0) from={tdown+19.5n} to={tdown+20.5n}
.meas tran idd_vdd_ua param='abs(i_vdd_ua)'
.meas tran idd_vbn_ua param='abs(i_vbn_ua)'
.meas tran idd_vcm_ua param='abs(i_vcm_ua)'
.meas tran idd_vcml_ua param='abs(i_vcml_ua)'
.meas tran idd_v0_ua param='abs(i_v0_ua)'
.meas tran idd_ua param='idd_vdd_ua+idd_vbn_ua+idd_vcm_ua+idd_vcml_ua+idd_v0_ua'
.end
