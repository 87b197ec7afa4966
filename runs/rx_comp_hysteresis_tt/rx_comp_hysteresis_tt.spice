* =============================================================================
* rx_comp_hysteresis_tt.spice : comparator hysteresis at vcal, tt
* =============================================================================

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15
.include ../../build/netlist/rx_comp.spice

* supply, calibration level and reference
Vdd      vdd      0     {vdd}
Vcal     vcal_src 0     {vdd/4}
Rcal     vcal_src vcal  100
Rinn     vcal_src inn   100
Vcal_ctl cal      0     0

* inp ramp, 10 mV either side of vcal, 100 ns each way
Vramp ramp 0   pwl(0 {vdd/4-0.01} 100n {vdd/4+0.01} 200n {vdd/4-0.01})
Rinp  ramp inp 20

* comparator at trim code 0, two sampler inputs per output
X1    inp inn vcal cal 0 0 0 0 0 0 outp outn vdd 0 rx_comp
Cl_p1 outp 0 2f
Cl_p2 outp 0 2f
Cl_n1 outn 0 2f
Cl_n2 outn 0 2f

.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
tran 1p 200n 0 1p

* switching points as inp - inn
meas tran inp_up   find v(inp) when v(outp)=v(outn) rise=1
meas tran inn_up   find v(inn) when v(outp)=v(outn) rise=1
meas tran inp_down find v(inp) when v(outp)=v(outn) fall=1
meas tran inn_down find v(inn) when v(outp)=v(outn) fall=1
let up_mv         = (inp_up - inn_up)*1000
let down_mv       = (inp_down - inn_down)*1000
let hysteresis_mv = up_mv - down_mv
print up_mv down_mv hysteresis_mv
.endc
.end
