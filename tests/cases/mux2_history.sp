* sky130_fd_sc_hdll__mux2_1 with A0 high and A1 low, S falling and X rising, timed by ngspice alone
$models
.option reltol=1e-4
.temp $temp

* CELL
$netlist

* SUPPLY AND INPUTS
vsupply supply 0 $vdd
va0 a0 0 $vdd
va1 a1 0 0
vs s 0 pwl($wave)

x0 a0 a1 s 0 0 supply supply x sky130_fd_sc_hdll__mux2_1
cload x 0 $load

* MEASUREMENTS
.tran $step $stop 0 $step
.meas tran delay trig v(s) val=$launch td=$edge fall=1 targ v(x) val=$arrive td=$edge rise=1
.meas tran inner find v(x0.smdna0) at=$edge
.end
