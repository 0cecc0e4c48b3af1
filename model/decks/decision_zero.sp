closed-loop error of the decision stage and its response to a sample difference
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
.include @ROOT@/model/decks/stage.inc
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias

* CONTROLS
* az until 200 ns, then a closed-loop transfer from 250 ns, as in the decision grid
vaz_in az_in 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vxfer_in xfer_in 0 pwl(0 0 250n 0 251n {vdd})
vlo_in lo_in 0 0
vhi_in hi_in 0 {vdd}
xbaz az az_in vdd vss sg13g2_buf_2
xbxfer xfer xfer_in vdd vss sg13g2_buf_2
xblo lo lo_in vdd vss sg13g2_buf_1
xbhi hi hi_in vdd vss sg13g2_buf_1

* COPIES
* The second copy's signal sample lies 2 mV below its reset sample.
xzero az xfer lo lo lo hi nbias vdd vss stage
xstep az xfer lo lo lo hi nbias vdd vss stage
.ic v(xzero.hr)=0.7 v(xzero.hs)=0.7 v(xstep.hr)=0.7 v(xstep.hs)=0.698

.control
set noaskquit
set numdgt=10
save v(xzero.out) v(xzero.vref) v(xstep.out) v(xstep.vref)
tran 0.5n 650n
meas tran out_zero find v(xzero.out) at=650n
meas tran ref_zero find v(xzero.vref) at=650n
meas tran out_step find v(xstep.out) at=650n
meas tran ref_step find v(xstep.vref) at=650n
let error_zero = out_zero - ref_zero
let error_step = out_step - ref_step
echo "stage_error_zero_v = $&error_zero"
echo "stage_error_step_v = $&error_step"
shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
