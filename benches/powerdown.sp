* powerdown: slice VDD current 20 ns into the powered-down state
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

XBIAS vddb 0 vbn vcm vcml comparator_bias

* phases, each through two inverters
VPD pd_i 0 PWL(0 {vdd} {t1} {vdd} {t1+20p} 0 {tdown} 0 {tdown+20p} {vdd})
VAZ az_i 0 PWL(0 0 {t1} 0 {t1+20p} {vdd} {t1+t_az} {vdd} {t1+t_az+20p} 0)
VAZE aze_i 0 PWL(0 0 {t1} 0 {t1+20p} {vdd} {t1+t_aze} {vdd} {t1+t_aze+20p} 0)
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver

* input plates behind 250 ohm; VIN returns to VREF when the slice powers down
VIN vin_s 0 PWL(0 {vref} {t1+t_amp} {vref} {t1+t_amp+20p} {vref+dv} {tdown} {vref+dv} {tdown+20p} {vref})
RIN vin_s inp 250
VREFD vrefd_s 0 {vref}
RREFD vrefd_s inn 250

XDUT vdd 0 inp inn vbn vcm vcml pd az aze p n lp ln comparator_preamp

.tran 5p {tdown+21n}
.meas tran ion avg i(vdd) from={t1+t_amp} to={tdown}
.meas tran ioff avg i(vdd) from={tdown+19.5n} to={tdown+20.5n}
.meas tran idd_on_ua param='-ion*1e6'
.meas tran idd_ua param='-ioff*1e6'
.end
