* stress: largest voltage across any two terminals of any slice device
* Six conversions at the full-rate phase times, three at threshold 1 and three
* at threshold 63, with VIN at the bottom, the top and the bottom of the range.
* VIN and the thresholds move while the slice is powered down. The deck writes
* every net of the DUT, and benches/post.py stress finds the largest difference.
.param vref1={vrefl + lsb} vref63={vrefl + 63*lsb}
.param bottom={vrefl} top={vrefl + 64*lsb}

* schedule
.param period={1/fclk}
.param next={max(period, t_pd + max(t_down, max(t_equal, t_back)))}
.param c1={period} c2={c1 + next} c3={c2 + next} c4={c3 + next} c5={c4 + next} c6={c5 + next}
.param swap={(t_pd + next)/2}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}
* The probes read every DUT port on the node of its own name, so VSS has one.
VSS vss 0 0

XBIAS vddb 0 vbn vcm vcml v0 comparator_bias
* the ladder and the other 62 slices load the bias cell; the DUT keeps its own 250 ohm taps
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load

* phases, each through two inverters
VPD pd_i 0 PULSE({vdd} 0 {c1} 20p 20p {t_pd-20p} {next})
VAZ az_i 0 PULSE(0 {vdd} {c1} 20p 20p {t_az-20p} {next})
VAZE aze_i 0 PULSE(0 {vdd} {c1} 20p 20p {t_aze-20p} {next})
VAZP azp_i 0 PULSE({vdd} 0 {c1+t_tap} 20p 20p {t_pd-t_tap-20p} {next})
VAMP amp_i 0 PULSE(0 {vdd} {c1+t_amp} 20p 20p {t_pd-t_amp-20p} {next})
VLAT lat_i 0 PULSE(0 {vdd} {c1+t_lat} 20p 20p {t_latf-t_lat-20p} {next})
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* ladder taps behind 250 ohm: threshold 1, then 63 from the fourth conversion
VREF vref_s 0 PWL(0 {vref1} {c3+swap} {vref1} {c3+swap+20p} {vref63})
VREFD vrefd_s 0 PWL(0 {vref1} {c3+swap} {vref1} {c3+swap+20p} {vref63})
RREF vref_s vref 250
RREFD vrefd_s vrefd 250

* input behind 250 ohm: bottom, top, bottom at each threshold
VIN vin_s 0 PWL(0 {bottom} {c1+swap} {bottom} {c1+swap+20p} {top} {c2+swap} {top} {c2+swap+20p} {bottom}
+ {c4+swap} {bottom} {c4+swap+20p} {top} {c5+swap} {top} {c5+swap+20p} {bottom})
RIN vin_s vin 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd vss vin vref vrefd vbn vcm vcml v0 pd az aze azp amp lat q qb comparator_slice

.tran 5p {c6 + next}

.control
run
.include ../build/sg13g2/stress_probes.inc
.endc
.end
