* offset: input-referred offset at threshold 32 on one mismatch sample, with the array's load
.param vref32={vrefl + 32*lsb} bottom={vrefl} top={vrefl + 64*lsb}
.param gain0=20 step=2m
* gain0 is the sized gain of about 26 dB
.param far={top} probe={vref32}

* schedule
* Every step is one conversion entered from the far end of the range and the
* measured one, which waits for the end of the first where the conversion does
* not fit the period. The decision is read as P - N at LAT.
.param period={1/fclk}
.param next={max(period, t_pd + max(t_down, max(t_equal, t_back)))}
.param first={period} second={first + next}
.param swap={first + (t_pd + next)/2}
.param read={second + t_lat}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}

XBIAS vddb 0 vbn vcm vcml v0 comparator_bias

* phases, each through two inverters
VPD pd_i 0 PULSE({vdd} 0 {first} 20p 20p {t_pd-20p} {next})
VAZ az_i 0 PULSE(0 {vdd} {first} 20p 20p {t_az-20p} {next})
VAZE aze_i 0 PULSE(0 {vdd} {first} 20p 20p {t_aze-20p} {next})
VAZP azp_i 0 PULSE({vdd} 0 {first+t_tap} 20p 20p {t_pd-t_tap-20p} {next})
VAMP amp_i 0 PULSE(0 {vdd} {first+t_amp} 20p 20p {t_pd-t_amp-20p} {next})
VLAT lat_i 0 PULSE(0 {vdd} {first+t_lat} 20p 20p {t_latf-t_lat-20p} {next})
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* ladder and the other 62 slices; VIN behind 250 ohm moves while the slice is powered down
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load
VIN vin_s 0 PWL(0 {far} {swap} {far} {swap+20p} {probe})
RIN vin_s vin 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd 0 vin t32 t32 vbn vcm vcml v0 pd az aze azp amp lat q qb comparator_slice

.csparam vref32={vref32} bottom={bottom} top={top} gain0={gain0} step={step} read={read}
.tran 5p {read + 50p}

* search
* The estimate is the output at VIN = VREF over the nominal gain. The two
* conversions beside it are entered from the end of the range that gives the
* opposite decision, and they are spread by half the estimate as well, because
* the gain after a full-scale step can be half or twice the nominal one. The
* offset is where the line through them crosses zero, and it is printed only
* where the decision toggles the right way between them.
.control
run
* The bias cell is a schematic fixture, so its devices keep their names on the
* extracted run. The threshold shift of its M1 replica at the first and last
* step shows that the sample keeps its draw across reset.
let threshold_first = @n.xbias.xmr1.nsg13_lv_nmos[delvto]
print threshold_first
let output = v(xdut.p) - v(xdut.n)
meas tran centre find output at=$&read
let estimate = -centre/gain0
let half = step + abs(estimate)/2
let upper_in = vref32 + estimate + half
let lower_in = vref32 + estimate - half
set upper_in = "$&upper_in"
set lower_in = "$&lower_in"

alterparam far = $&bottom
alterparam probe = $upper_in
reset
run
let output = v(xdut.p) - v(xdut.n)
meas tran upper find output at=$&read
set upper = "$&upper"

alterparam far = $&top
alterparam probe = $lower_in
reset
run
let output = v(xdut.p) - v(xdut.n)
meas tran lower find output at=$&read
let threshold_last = @n.xbias.xmr1.nsg13_lv_nmos[delvto]
print threshold_last

let upper = $upper
let upper_in = $upper_in
let lower_in = $lower_in
if upper > 0 & lower < 0
  let vos_mv = 1000*(lower_in - lower*(upper_in - lower_in)/(upper - lower) - vref32)
  print vos_mv
else
  let upper_mv = 1000*(upper_in - vref32)
  let lower_mv = 1000*(lower_in - vref32)
  echo "offset: no toggle between VIN - VREF of $&lower_mv and $&upper_mv mV"
end
.endc
.end
