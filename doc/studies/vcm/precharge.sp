* precharge: one gate node lifted from VSS by a PMOS from VDD, on for a fixed time after the power-on edge
* The plate is held at V0, as while SZ lifts the gates; the gate's own capacitance is its common part at tt.
VDD vdd 0 {vdd}
VP plate 0 0.6
XCIN g plate cap_cmim w=10.9u l=10.9u
CG g 0 49f
VPD pd 0 PWL(0 {vdd} 1e-10 {vdd} 1.2e-10 0)
XS1 g pd 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
* the pre-charge gate: low from 0 to ton
VON on_n 0 PWL(0 {vdd} 1e-10 {vdd} 1.2e-10 0 {1.2e-10+ton} 0 {1.4e-10+ton} {vdd})
XPC g on_n vdd vdd sg13_lv_pmos w={wpc*1e-6} l=0.13u ng=2
.tran 1e-12 1.5e-9
.meas tran level find v(g) at=1.2e-9
.meas tran l1 find v(g) at=0.2e-9
.meas tran l2 find v(g) at=0.33e-9
.meas tran l3 find v(g) at=0.5e-9
.meas tran pl find v(plate) at=0.5e-9
.end
