* ladder: the slice at tap 32 of the loaded ladder, VCM and V0 ideal, steady conversions
.param period={1/fclk}
.param next={max(period, t_pd + max(t_down, max(t_equal, t_back)))}
.param nconv=4
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}
VV0 v0s 0 {v0}
RV0 v0s v0 1m
XBIAS vddb 0 vbn vcmx vcml v0x comparator_bias
VCMI vcm 0 {vcmi}
VPD1 pd_i 0 PULSE({vdd} 0 {next} 20p 20p {t_pd-20p} {next})
VAZ1 az_i 0 PULSE(0 {vdd} {next} 20p 20p {t_az-20p} {next})
VAZE1 aze_i 0 PULSE(0 {vdd} {next} 20p 20p {t_aze-20p} {next})
VAZP1 azp_i 0 PULSE({vdd} 0 {next+t_tap} 20p 20p {t_pd-t_tap-20p} {next})
VAMP1 amp_i 0 PULSE(0 {vdd} {next+t_amp} 20p 20p {t_pd-t_amp-20p} {next})
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load
VIN vin_s 0 {vrefl+32*lsb+3.9m}
RIN vin_s vin 250
XDUT vdd 0 vin t32 t32 vbn vcm vcml v0 pd az aze azp amp lat q qb comparator_slice
.tran 5p {(nconv+1)*next}
.control
run
let tap32 = v(t32)
let tap16 = v(xarray.t16)
let tap48 = v(xarray.t48)
set wr_singlescale
set wr_vecnames
wrdata ladder.data tap32 tap16 tap48
.endc
.end
