* energy: energy per conversion, from the slice VDD, the bias lines and the phase inputs, counted at VDD
* Six conversions back to back at threshold 32, VIN stepping through four
* levels while the slice is powered down, so that the decisions alternate.
* The last four, one whole cycle of the levels, are measured. Each line into
* the slice passes a zero-volt source on the slice's own branch, so that only
* the slice's charge is counted. The deck only simulates and writes the
* currents; benches/post.py energy integrates them.
* The conversion does not fit the period yet, so the conversions run at the
* stretched period of the power-on bench, and the energy per conversion is
* taken at that period while the design misses the clock rate.
* At this rate VCM falls from one conversion to the next, because the slice
* draws more from it than the bias cell restores, so the post script also
* prints the fall over the measured conversions.
.param dv=3.9m
.param vref={vrefl + 32*lsb}
.param top={vrefl + 64*lsb} bottom={vrefl}

* schedule
.param period={1/fclk}
.param next={max(period, t_pd + max(t_down, max(t_equal, t_back)))}
.param c0={period} c1={c0 + next} c2={c1 + next} c3={c2 + next} c4={c3 + next} c5={c4 + next} c6={c5 + next}
.param swap={(t_pd + next)/2}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
IREF vddb vbn {iref}

XBIAS vddb 0 vbn vcm vcml v0 comparator_bias

* sense sources, current into the slice
VSVDD vdd vdd_pin 0
VSVBN vbn vbn_pin 0
VSVCM vcm vcm_pin 0
VSVCML vcml vcml_pin 0
VSV0 v0 v0_pin 0
VSPD pd pd_pin 0
VSAZ az az_pin 0
VSAZE aze aze_pin 0
VSAZP azp azp_pin 0
VSAMP amp amp_pin 0
VSLAT lat lat_pin 0

* phases, each through two inverters
VPD pd_i 0 PULSE({vdd} 0 {c0} 20p 20p {t_pd-20p} {next})
VAZ az_i 0 PULSE(0 {vdd} {c0} 20p 20p {t_az-20p} {next})
VAZE aze_i 0 PULSE(0 {vdd} {c0} 20p 20p {t_aze-20p} {next})
VAZP azp_i 0 PULSE({vdd} 0 {c0+t_tap} 20p 20p {t_pd-t_tap-20p} {next})
VAMP amp_i 0 PULSE(0 {vdd} {c0+t_amp} 20p 20p {t_pd-t_amp-20p} {next})
VLAT lat_i 0 PULSE(0 {vdd} {c0+t_lat} 20p 20p {t_latf-t_lat-20p} {next})
XDPD pd_i pd vddp 0 phase_driver
XDAZ az_i az vddp 0 phase_driver
XDAZE aze_i aze vddp 0 phase_driver
XDAZP azp_i azp vddp 0 phase_driver
XDAMP amp_i amp vddp 0 phase_driver
XDLAT lat_i lat vddp 0 phase_driver

* the ladder and the other 62 slices; the DUT sits on tap 32, VIN behind 250 ohm
VREFL vrefl 0 {vrefl}
VREFH vrefh 0 {vrefl+64*lsb}
XARRAY vrefl vrefh vcm v0 pd aze azp amp t1 t32 t63 0 array_load
* VIN top, bottom, VREF + dv, VREF - dv, and again
VIN vin_s 0 PWL(0 {top} {c0+swap} {top} {c0+swap+20p} {bottom}
+ {c1+swap} {bottom} {c1+swap+20p} {vref+dv} {c2+swap} {vref+dv} {c2+swap+20p} {vref-dv}
+ {c3+swap} {vref-dv} {c3+swap+20p} {top} {c4+swap} {top} {c4+swap+20p} {bottom})
RIN vin_s vin 250

CQ q 0 2f
CQB qb 0 2f
XDUT vdd_pin 0 vin t32 t32 vbn_pin vcm_pin vcml_pin v0_pin pd_pin az_pin aze_pin azp_pin amp_pin lat_pin q qb
+ comparator_slice

.csparam supply={vdd} stretched={next} first={c2}
.tran 5p {c6 + 50p}

* currents, driver states and schedule for the post script
* A phase line draws on VDD only while its driver pulls it up, which the
* driver's inner node marks by being low.
.control
run
let i_vdd = i(vsvdd)
let i_vbn = i(vsvbn)
let i_vcm = i(vsvcm)
let i_vcml = i(vsvcml)
let i_v0 = i(vsv0)
let i_pd = i(vspd)
let i_az = i(vsaz)
let i_aze = i(vsaze)
let i_azp = i(vsazp)
let i_amp = i(vsamp)
let i_lat = i(vslat)
let mid_pd = v(xdpd.mid)
let mid_az = v(xdaz.mid)
let mid_aze = v(xdaze.mid)
let mid_azp = v(xdazp.mid)
let mid_amp = v(xdamp.mid)
let mid_lat = v(xdlat.mid)
let i_bias = -i(vddb)
let vcm_level = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata energy.data i_vdd i_vbn i_vcm i_vcml i_v0 i_pd i_az i_aze i_azp i_amp i_lat mid_pd mid_az mid_aze mid_azp mid_amp mid_lat i_bias vcm_level
echo "vdd = $&supply" > energy.times
echo "period = $&stretched" >> energy.times
echo "start = $&first" >> energy.times
echo "conversions = 4" >> energy.times
.endc
.end
